# ring: mismatch by device group

`make ring-mismatch` (schematic, tt, 0.8016 V rail, 334.6 uA into `iosc`, seeds 1 to 12 a group) puts 10.23 ps of edge sigma on the ring's own devices and 5.01 ps on the outbufs, 34.24 and 17.65 ps at mean plus 3 sigma of the worst phase. The samplers, the injection switch with its dummies and the divider's clock input with its dummies give under 0.1 ps each. All five groups together give 11.73 ps and 44.65 ps against the specification's 15 ps, which needs about 3.94 ps of edge sigma.

The devices that set the edges are at or near minimum length: the ring's main inverters at 0.13 um, its latch NMOS at 0.3/0.26 um, and the outbuf's pull devices at 1/0.26 um with a first inverter at 0.13 um. The kit draws a 2 nm sigma of L and a 4 nm sigma of W on every device whatever its area, and at 0.13 um the length draw alone is 1.5% of L.

Not fixed. The netlists were not changed in this run. Since the outbufs alone miss the row, the ring and the outbufs must both be made longer and larger, which roughly doubles the node capacitance and the ring current, so the DAC's full scale, the rail table and the regulator's fit follow.
