# ring: alternate phases offset by the sampler dummies

With every device at its nominal value, the ring bench on the top level's loads gave an alternating error on the eight output edges, +8.9 ps on stages 0 and 2 and -8.9 ps on stages 1 and 3 (tt, first ring sizes, schematic). Stages 0 and 2 carry the two samplers, whose input PMOS has its source on the sampler's clocked tail, while stages 1 and 3 carry a PMOS of the same size with source, drain and bulk on vdd. The two gates do not load a ring node equally, so the heavier stages are slower.

A copy of the top-level netlist with full sampler instances as the dummies on stages 1 and 3 (outputs left open, clocked by sclk) brought the nominal error to 0.17 ps. That change belongs to the top-level netlist and was not made here. The wider ring devices reduce the effect because each node is heavier, and the nominal error is now 2.2 ps (ring bench, tt, schematic, no mismatch).
