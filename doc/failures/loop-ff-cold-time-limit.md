# Loop run over the time limit at ff_cold

With the loop run at 0.8 us, the three corners were run side by side through
`signoff sim`, one thread each, with other simulations on the same machine. tt
took 29.1 minutes (53,474 points) and ss_hot 23.0 minutes (41,468 points), but
ff_cold reached only 662 ns of its loop run when the 30-minute limit stopped
it, after 4.5 minutes of characterisation. The ff_cold deck took 78 time
points a nanosecond against 67 at tt and 52 at ss_hot.

The run could not simply be shortened either. The preset lay 3.9 LSB (tt) to
6.2 LSB (ff_cold) above the final target instead of 2, so at gain 0 the code
needed 16 to 34 cycles to come within 2 LSB of it.

Fix: both causes were the truncation tolerance that ngspice lowers in a deck
with XSPICE models (see the note on the truncation tolerance). With every deck
at trtol 7 the loop deck takes about 30 points a nanosecond at tt and the
preset lands 2 codes above the target, so the run is back at 1 us and the
whole bench took 18 minutes at tt and under 20 at ff_cold, again side by side
with other runs.
