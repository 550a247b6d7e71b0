# Sampler clock landed late on the no-correction instant

The first sclk path was the replica NAND and output inverter, loaded like the injection switch, followed by two inverters that drive the sampler clocks. The injection bench then placed sclk 46 ps after the stage-0 crossing in lock, on both crossings. In lock the crossing sits close to the centre of the injection pulse, only about 50 ps after the pulse starts, and two inverters with the sampler clock load could not be made faster than about 75 ps at tt whatever their sizes.

The two inverters were removed and the replica output inverter drives the sampler clocks itself. Its NMOS matches the main output inverter and its PMOS was narrowed from 2 um to 0.8 um, which slows the sclk rise onto the crossing.
