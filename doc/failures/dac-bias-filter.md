# idac: a filter on the cells' gate line, tried and not adopted

The DAC's share of the random jitter was 6.59 ps in the budget that took the error just before each pulse, and a filter on the cells' gate line was tried for it. A 13 kOhm rhigh resistor between the input diode's gate and the cells' gate line, with 100 pF of cap_cmim (258 by 258 um, 0.067 mm2) from the line to vdd, put the corner near 68 kHz with the cells' own 80 pF of gate. The cascode bias copy stayed on the diode's gate. In a `.noise` deck of the bandgap and the DAC at code 1606 into the ring's diode, integrated over 10 kHz to 25 MHz, the DAC current's noise fell from 873 to 1131 ppm to 506 to 644 ppm at the nine points, and dac_corners, the tuning rows and the model's lock time held (`signoff sim` of the idac, tuning and model benches on the trial netlist).

It was not adopted, for three reasons found in those runs:

- The line's only DC path is the resistor, and gmin stepping drove it far from its operating point. With 40 or 50 kOhm, or with the cascode copy on the filtered line, the DAC sweeps of the model and tuning benches fell back to ngspice's transient operating point and stopped. Only the 13 kOhm value with the copy on the diode converged in every deck that was run, and every deck that places the DAC would have to show it again after any change.
- After power-up only the bandgap's 10 uA pulls the line down, so at tt the DAC current came within 1% of its final value 23.1 us after the supply ramp, against 10.4 us without the filter, while the code search runs from about 1.2 to 9 us. A switch across the resistor while injection is off would need a new pin on the DAC.
- The jitter budget now integrates the locked output's phase noise over the specification's band, and on the unfiltered DAC it gives the DAC and its bias 2.20 ps in band (jitter bench at tt, jitter page), inside the 3 ps allocated to them.

The gate line keeps no filter. The start of the DAC current after power-up, 10.4 us to 1% without the filter at the time of this trial, was later than the search's first decisions; the failure note on the DAC's start gives its fix and the model's rise after ``en``.
