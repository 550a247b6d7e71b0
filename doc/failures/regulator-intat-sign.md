# regulator: NTAT current drawn from the tap turned the rail the wrong way

The bandgap sinks Intat, and the first regulator let it sink the current straight from the divider tap. The tap then obeys vreg = (1 + R1/R2) Vs + R1 Intat, so the rail rose with Intat and fell with temperature twice over, the reverse of equation 5 in Kavala et al. (Section II.4), where the current is injected into the tap.

The intat pin is now a PMOS diode, and a matched PMOS sources the same current into the tap. The bandgap still sinks the current, and equation 5 holds with its minus sign.
