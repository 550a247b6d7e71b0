# injection bench: a lock run that stalled at ff_cold

On the extracted ring the injection bench at ff_cold stopped in its lock run on
the falling crossing at code 1400 with "Timestep too small" at 3.376 ns, 150 ps
after the first reference edge (``signoff sim -j 1
signoff/ring_multiplier.toml injection --corner ff_cold``). The same deck with a
largest time step of 40 ps in place of 50 ps ran through in 2713 points.

Fix: every transient of the shared top-level runner that stalls this way is run
once more with 0.8 of its largest time step, and the bench prints that it did.
A second stall still stops the bench.
