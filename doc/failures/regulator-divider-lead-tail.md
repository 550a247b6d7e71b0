# regulator: a large capacitor across R1 left a 1 mV tail

A 0.6 pF capacitor across R1 raised the divider ratio above a few MHz from 0.38 towards 0.7 and gave a settling time of 13 ns at tt. At ss_hot the bench's settle_ns was 57 ns. The loop held the tap within 0.7 mV after 20 ns, but the charge on the capacitor then leaked through the divider and vreg drifted by about 1 mV with a time constant near 80 ns. Halving R1 and R2 only traded the size of the tail against its length.

The capacitor is now 0.15 pF, the value that keeps the divider ratio flat with frequency, and the amplifier current was raised to recover the speed. settle_ns is 27 ns at ss_hot, and 100 ns after a step the residue is about 0.1 mV.
