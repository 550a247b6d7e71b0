# Sampler aperture too long for the replica clock

The first sampler inverted ``clk`` inside the cell to drive its PMOS tail and four resets. The inverter alone took 31 ps, and with the pair drains reset to vss the pair had to charge them past a PMOS threshold before regeneration began, so the sampler decided about 70 ps after the rising clock edge. A rising ``sclk`` from a replica of the ``inj`` driver rises with the injection pulse, about 45 ps before the no-correction instant, so the sampler would have needed an aperture of 45 ps including its inverter.

The inverter was removed and the sampler now fires on the falling ``clk`` edge, which the replica NAND in ``injpulse`` provides directly. The tail was widened to 6 um, and the drain resets were removed so that the drains rest near one PMOS threshold. On its own bench the aperture fell from 70 ps to 53 ps with one inverter fewer in the path, and the cell went from 21 to 17 devices.
