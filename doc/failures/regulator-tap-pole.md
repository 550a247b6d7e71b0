# Phase margin lost to the pole at the tap

With R1 and R2 raised to about 170 and 200 kOhm, the input gates of the two
pairs on the tap (four devices of w=16u l=1u) form a pole near 3.5 MHz, and the
loop gain had 28 to 45 degrees of phase margin at 10 to 12 MHz crossover
(AC runs with the loop broken at the top of the divider, tt, ss 125 C, ff
-40 and 125 C).

Fix: the capacitor across R1 (xff) is raised to 0.6 pF to cancel that pole and
the Miller capacitor to 1.35 pF. The margin is still only 35 to 55 degrees,
and the load step settles within 1 mV after about 130 ns rather than 20 ns.
