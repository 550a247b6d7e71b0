# regulator: supply dependence of the NTAT current

The bandgap's intat output moves with vdd in two ways. With the pin held at a fixed voltage it falls by 2.3 to 4.0% from 1.14 to 1.26 V, and it rises by about 0.5% for every 10 mV on the pin. On a PMOS diode from vdd the pin follows the supply, and intat rose by 1.3 to 2.8% (operating points at the nine process and temperature points). The fitted rail carries R1 times 1.2 Intat, about 0.4 V, so a PMOS diode alone would have moved vreg by 5 to 11 mV over the supply range.

The pin is now the source of an NMOS cascode whose gate (`gbias`) follows half the supply change, so the pin moves by about 60 mV and the two effects cancel to within about 0.5%. Line regulation at the nine points is 0.4 to 1.9 mV.
