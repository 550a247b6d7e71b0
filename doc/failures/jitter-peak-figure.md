# jitter: budget reported the error before the pulse

The budget filtered the free-running error with e[k+1] = (1 - beta) e[k] + w[k] and integrated the result over 10 kHz to 25 MHz. That is the error just before each pulse, the largest of the cycle, and not the output's phase noise that the specification integrates. It also left out the noise above 25 MHz that the restart folds into the band. On the inputs of the jitter bench at tt it gave 50.64 ps.

The budget now takes the output's phase through the restart at each pulse, the ramp within the cycle, the aliases at every reference harmonic and the tracker, and integrates that over exactly 10 kHz to 25 MHz. On the same inputs it gives 25.85 ps (51.34 ps before the pulse), from `signoff sim -j 1 signoff/ring_multiplier.toml jitter --corner tt` on the schematic. Unit tests hold it to closed forms for a white frequency noise and for a frequency held over each cycle, and to a seeded simulation of the locked phase.
