# top level: the ring preset left the operating point to the transient fallback

With the regulator, the DAC's cascode bias and the threshold-referenced DAC current of this
release, the injection bench's second free run at tt (code 1332) found no operating point by gmin
or source stepping, and ngspice fell back to its transient operating point, which ran for more than
ten minutes without an end. The ring nodes were preset 0.3 V apart around 0.45 V, and the code of
the first run (1400) converged with the same preset.

Fix: the ring nodes are preset only 50 mV apart. The same deck then converged by gmin stepping,
as it did with a shunt of 100 MOhm on every node or a gmin of 1e-10, which were not taken because
they load the regulator's megaohm dividers. The ring still starts at once from the smaller preset.
