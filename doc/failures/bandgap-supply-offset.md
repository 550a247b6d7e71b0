# bandgap: core current followed vdd

The amplifier first drove the mirror gates directly. Its output must sit one PMOS source-gate voltage below vdd, while its load diode stays fixed, so the drain voltages of the load mirror differed by an amount that changed with vdd. The single stage had a gain of only about 35 with the kit's output conductance, and the core current moved by ±3.5% from 1.14 to 1.26 V. Longer devices in the pair and load did not help.

The amplifier now drives an NMOS into a PMOS diode that sets the mirror gates. Its output sits at one NMOS gate-source voltage, matched to its load diode, and no longer follows vdd. The emitter nodes then match within 0.6 mV over the supply range.
