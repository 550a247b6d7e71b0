# ring_headroom: first rails and the ring's ceiling

The first run of `make ring-headroom` stopped at once: from a first rail of 0.70 V the slow corners made two rising edges in the ring bench's 19 ns window ("clk_out0 made 2 rising edges after 8 ns at 0.3346 mA"). The search now starts from two rails a process corner (0.78 and 0.82 V at tt, 0.90 and 0.94 V at ss, 0.64 and 0.68 V at ff) and runs six cycles.

Run on four working copies with other ring sizes, the sweep then stopped at conditions where the ring stops speeding up with its rail below 400 MHz ("the ring does not speed up with its rail between 0.9900 and 1.0400 V"). That is the ring's ceiling, a result and not an error, so such a condition is now printed with the highest frequency reached, and its top is run on the rail that gave it. A search that runs out of its eight runs without reaching 400 MHz or a ceiling still fails.
