# idac: codes settled by the transient operating point at ss and -40 C

At ss, -40 C and 1.14 V, with the earlier stand-in load diode (iosc at 0.83 V at full scale), the operating point of codes 1344, 1727 and 2176 failed by Newton, gmin stepping and source stepping. ngspice then took the transient operating point, which ends after a fixed time and left those codes about 200 units high (a worst step of 13.1%). While Newton wandered, the rhigh model of the cascode bias resistor warned that its terminal voltage passed `vmax`. That parameter defaults to 9.9e9 V in the kit's model, so the warning marks diverging iterations and not a real operating condition. At the solution the resistor sat at about 0.5 V. The same codes converged with an ideal resistor in its place.

Fix: the cascode bias is now a weak PMOS diode fed by a copy of the unit current (eight source units into an NMOS mirror), with no resistor. With the same stand-in load at ss, -40 C and 1.14 V every code then converged by Newton with gmin stepping and the worst step was 0.098%. The bench now loads iosc with a device of the ring's diode size, and it cuts the transient operating point to 1 fs (`optran 1 1 1 1e-15 1e-15 0`), so a code that only that fallback could settle ends the run with an error instead of printing a figure.
