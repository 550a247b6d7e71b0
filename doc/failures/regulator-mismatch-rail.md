# regulator: rail spread under mismatch

The 30 mismatch samples of the ring bench at tt (`signoff sim -j 2 signoff/ring_multiplier.toml ring --corner tt --samples 30`, schematic) take `vreg` from the bandgap and regulator of each sample. The rail ran from 0.727 to 0.858 V over 28 samples, about 28 mV of standard deviation around 0.80 V, and two samples (0.755 and 0.790 V) left the regulator's own ready window, so the bench stopped there. The sample at 0.727 V needed more than the DAC's full scale for 400 MHz. phase_spacing therefore has 27 of 30 samples, 42.4 ps at mean plus 3 sigma.

The replicas are a quarter of the ring's width at minimum length (w=0.5u and 0.75u, l=0.13u), chosen for their temperature slope, so their threshold mismatch is large, and the rail carries it with a gain of about 1.9. The amplifier's input offset adds to it through the 0.44 scaling of the replica mean.

Not fixed. Replicas built from several fingers of the same device at the same current density, and a larger input pair, would cut the spread without moving the fit. The code search absorbs a fixed rail offset, but not one that leaves the DAC's range or the ready window.
