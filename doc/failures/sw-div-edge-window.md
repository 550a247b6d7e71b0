# sw: div edges counted over a timed window

The bring-up test first checked lock by counting `div` edges during a delay of 200 reference cycles, between two reads of a counter in the testbench. At N = 8 it counted 202 edges, because each read waits for the next `pclk` edge and the window ran up to 60 ns longer than 200 cycles.

Fix: the testbench counts, on every rising reference edge, the cycles that did not hold exactly one `div` edge, and the test reads that count and the number of reference edges before and after the delay. The window may then run past 200 cycles without a false count.
