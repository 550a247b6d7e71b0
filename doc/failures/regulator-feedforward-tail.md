# regulator: feed-forward capacitor across R1 lengthened the settling

A capacitor of 0.1 or 0.15 pF across R1 (zero at 22 or 15 MHz) sped up the loop, yet the 0.2 mA load step took 31 to 48 ns at tt to stay within 1 mV, against 30 to 40 ns without it on the same design. The doublet's slow part sets the last millivolt.

The capacitor is left out. The output capacitor is 3.75 pF, because 6, 10 and 15 pF lowered the output pole and gave 26, 32 and 37 ns at tt and 125 C against 17 ns.
