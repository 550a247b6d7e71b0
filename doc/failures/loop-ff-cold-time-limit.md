# Loop run over the time limit at ff_cold

With the loop run at 0.8 us, the three corners were run side by side through
`signoff sim`, one thread each. tt took 29.1 minutes (53,474 points) and ss_hot
23.0 minutes (41,468 points), but ff_cold reached only 662 ns of its loop run
when the 30-minute limit stopped it. Its characterisation took 4.5 minutes. The
ff_cold deck takes 78 time points a nanosecond against 67 at tt and 52 at
ss_hot, because its edges are the fastest, and the loop run cannot be shortened
while the preset lies 6.2 LSB above the final target: at gain 0 the code needs
about 34 cycles to come within 2 LSB of it.

Fix: the second characterisation run is the logic deck, with the same
truncation tolerance as the preset and loop runs, so the preset lands 2 LSB
above the target, and the loop run is shortened to 0.65 us.
