# bandgap: output mirror followed the load diode

With the core fixed, ibias_dac still moved by ±0.75% from 1.14 to 1.26 V. The idac's PMOS diode moves with vdd, so the drain of the output NMOS moved by 110 mV while the mirror diode stayed put. The kit's sg13_lv_nmos at w=2u l=6u and 10 uA showed 1.6 uS of output conductance, which accounts for the error.

Each mirror device, the diode included, now has an NMOS cascode whose gate is the emitter node of the unit pnp. All three mirror drains sit at the same voltage, and the supply sensitivity fell to 0.08%.
