# sampler: the crossing decision from stage 2 read the same on both crossings

With the sense amplifier for p2/n2 replaced by a flip-flop on stage 2's output buffer, clocked by
the tick that starts the toggle, the injection bench at ss_hot read the crossing decision as 1 on
the rising and on the falling lock crossing. The outbuf's delay, some 300 ps, put stage 2's output
edge within about 100 ps of the tick at tt and on top of it at ss_hot.

Fix: the flip-flop takes stage 0's own output (through the divider dummy of clk_out4, so the
output loads stay equal). At the tick it reads the level before the crossing, 300 to 500 ps from
either edge at the three corners.
