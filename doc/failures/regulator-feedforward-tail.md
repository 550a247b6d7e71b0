# regulator: feed-forward capacitor across R1 lengthened the settling

A capacitor of 0.1 to 0.2 pF across R1 (zero at 10 to 22 MHz) raised the crossover to 25 to 30 MHz with 75 to 90 degrees of margin, yet the 0.2 mA load step took 34 to 48 ns to stay within 1 mV at tt, against 22 to 26 ns without it. The doublet's slow part dominates the last millivolt.

The capacitor is left out. The output capacitor is 3.75 pF, because 6 and 10 pF lowered the output pole and gave 26 and 32 ns at tt and 125 C.
