# Sampling instant trimmed by a capacitor on sclk

The injection bench on the ring multiplier's own netlist put the sampling
instant 27 ps ahead of the no-correction instant at tt and 24 ps ahead at
ss_hot. A MIM capacitor on sclk (4 um square, about 24 fF) moved it by 18 ps at
tt but 28 ps at ss_hot and about 13 ps at ff_cold, because the slower edge also
lengthens the sense amplifier's aperture most where the devices are slow. No
size put tt near zero and kept ss_hot and ff_cold within 15 ps.

Fix: the replica gate has its own weak buffer from rb, with dummy gates that
keep the load of r, so the pulse is unchanged and sclk moves by a gate delay,
26 ps at tt, 35 ps at ss_hot and 20 ps at ff_cold in the injpulse bench.
