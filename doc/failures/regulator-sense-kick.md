# regulator: slow loop from the high-impedance reference input

The scaled replica mean (`sense`) sits behind about 190 kOhm of rhigh. The tail of the input pair follows the tap, and the reference device's gate capacitance coupled that swing into `sense`, so at the loop's crossover the amplifier saw only part of the tap's error. The loop was slow and poorly damped, and a 0.2 mA load step left a tail of a few millivolts (settle_ns 55 to 86 ns at the nine points in the regulator bench).

A 1.5 pF MIM capacitor now holds `sense` to vss, and the input pair and the ready comparator use smaller devices (w=8u l=0.5u and w=2u l=1u).
