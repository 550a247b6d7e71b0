# regulator: slow loop from the high-impedance reference input

The scaled replica mean (`sense`) sits behind about 190 kOhm of rhigh. The tail of the input pair follows the tap, and the reference device's gate capacitance coupled that swing into `sense`, so above about 4 MHz the amplifier saw only part of the tap's error. The loop crossed unity gain near 6 MHz with 35 to 45 degrees of margin even with an ideal transconductor in place of the amplifier, and a 0.2 mA load step left a tail of about 3 mV that decayed over 60 ns (settle_ns 65 to 86 at the nine points).

A 1.5 pF MIM capacitor now holds `sense` to vss, and the input pair and the ready comparator use smaller devices (w=8u l=0.5u and w=2u l=1u). The crossover rose to about 20 MHz at the same Miller capacitor.
