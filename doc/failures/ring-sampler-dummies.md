# ring: alternate phases offset by the sampler dummies

With every device at its nominal value, the ring bench on the top level's loads gave an alternating error on the eight output edges, +8.9 ps on stages 0 and 2 and -8.9 ps on stages 1 and 3 (tt, first ring sizes, schematic). Stages 0 and 2 carry the two samplers, whose input PMOS has its source on the sampler's clocked tail, while stages 1 and 3 carry a PMOS of the same size with source, drain and bulk on vdd. The two gates do not load a ring node equally, so the heavier stages are slower.

A copy of the top-level netlist with full sampler instances as the dummies on stages 1 and 3 (outputs left open, clocked by sclk) brought the nominal error to 0.17 ps. The wider ring devices reduce the effect because each node is heavier, and the nominal error fell to 2.2 ps with them.

At the 0.80 V operating point the stand-ins gave ±6.8 ps on alternate outputs with the committed ring (ring bench at tt, rail held at 0.8009 V, 353.6 uA, no mismatch, schematic). The PMOS stand-ins were then replaced in the top level by two more sampler instances on stages 1 and 3, clocked by sclk with their outputs open, and the largest nominal deviation fell to 0.21 ps on the same bench.
