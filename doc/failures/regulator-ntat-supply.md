# regulator: supply dependence of the NTAT current

The bandgap's intat output moves with vdd in two ways that oppose each other. With the pin held at a fixed voltage it falls as vdd rises, and it rises with the pin voltage because its output resistance is low. On a PMOS diode from vdd the pin follows the supply in full and the second effect wins. The fitted rail carries R1 times 1.2 Intat, about 0.4 V, so a shift of 1% in Intat moves vreg by 4 mV, more than the line budget.

The pin is now the source of an NMOS cascode whose gate (`gbias`) follows half the supply change, and the two effects cancel. Line regulation in the regulator bench is 0.41 to 1.77 mV at the nine points.
