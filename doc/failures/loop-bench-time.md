# loop: bench at its time limit on the new operating point

With two more samplers and a slower machine, the loop bench in a sign-off run with eight benches side by side took 29.6 minutes at tt (characterisation 546 s, a 0.8 us loop run of 21232 time points in 20.5 minutes) and 22.9 minutes at ss_hot, and its ff_cold run did not finish within 30 minutes. A first 1 us run at tt, with a 40 ps step limit, had taken 39.2 minutes.

The loop run is now 0.7 us (35 reference cycles), which keeps about 29 of the 34 cycles that the tt run held, and every bench of the deck steps at most 50 ps, 50 steps a ring cycle. The injection bench holds three injected cycles a lock run instead of four. The two-run form of the specification, with behavioural oscillator and divider for the settling run, is the way to bring the loop well inside its time at every corner and has not been built.
