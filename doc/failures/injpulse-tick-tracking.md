# injpulse: a shorter sampling path lost its tracking

To move the sampling instant 31 ps earlier, the tick that starts the toggle was taken one gate
after rb instead of three. At tt the skew came to 1.6 ps, but ss_hot moved to -7.6 and -12.7 ps and
ff_cold to +5 to +9 ps, against a spread of about 5 ps before, because the two gates removed from
the sampling path still stood in the pulse path.

Fix: the three-gate tick path was kept and the pulse path was given two gates of its own ahead
of r and the width line, so that both paths hold about as many gates. The sampling instant was
then set with the drive of one small inverter in the tick path.
