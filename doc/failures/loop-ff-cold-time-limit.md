# Loop run over the time limit at ff_cold

With the loop run at 0.8 us, the three corners were run side by side through
`signoff sim`, one thread each, with other simulations on the same machine. tt
took 29.1 minutes (53,474 points) and ss_hot 23.0 minutes (41,468 points), but
ff_cold reached only 662 ns of its loop run when the 30-minute limit stopped
it, after 4.5 minutes of characterisation. The ff_cold deck takes 78 time
points a nanosecond against 67 at tt and 52 at ss_hot.

The run cannot simply be shortened. The preset lies 3.9 LSB (tt) to 6.2 LSB
(ff_cold) above the final target instead of 2, so at gain 0 the code needs 16
to 34 cycles to come within 2 LSB of it, and 0.8 us leaves tt only 2 cycles to
spare above the 20 that lock_typical needs. Running the second
characterisation run on the logic deck (trtol 1, as the preset and loop runs)
did not move the preset (1517 and 1429 at tt and ff_cold) and made the ff_cold
characterisation 6.3 minutes long, so it was dropped again.

Open: the preset must follow the final target (for example by choosing the
loop's preset after the third run and scaling the predicted crossings to its
frequency), after which about 0.6 us gives 20 counted cycles with room. If
ff_cold still does not fit, the specification's two-run form applies there.
