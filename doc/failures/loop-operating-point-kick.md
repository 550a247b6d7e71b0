# Loop deck operating point with a kicked ring

The loop deck started the ring by holding p0 and n0 apart with `.ic`. With the
latch inverters in every stage the operating point then failed in gmin and
source stepping, and the transient operating point ran out of time step, so no
run started. Starting from the balanced operating point with `uic` lost the
kit models' internal gate nodes, which start at 0 V, and the rail collapsed.

Fix: all eight ring nodes are preset to one instant of the oscillation (stage k
at 90 - 45k degrees, 0.45 V plus or minus 0.3 V). No feedback loop of the ring
is left free in the operating point, which then converges in dynamic gmin
stepping, and the ring oscillates from the first cycle.
