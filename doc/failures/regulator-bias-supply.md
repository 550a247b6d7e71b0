# Line regulation set by the bias current's supply dependence when cold

At -40 C the bandgap's ibias_reg output moves with the supply: 11.43 to
11.18 uA at ff and 10.02 to 9.93 uA at tt between 1.14 and 1.26 V (operating
points with the regulator as its load). The regulator's fixed offset current
is a copy of ibias and carries about 0.35 V of the rail through R1, so vreg
moves by 6 to 9 mV over the supply range there, against 1 to 3 mV at 27 and
125 C.

Not fixed. The offset current must come from a bias whose supply dependence
is well below 1% over 1.14 to 1.26 V at -40 C, which is a change to the
bandgap's output mirrors. The regulator_line row stays pending until then.
