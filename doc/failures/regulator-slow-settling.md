# regulator: rail drifted for 100 ns after the ring started

In a free-running run of the whole multiplier at tt, vreg jumped by 25 mV when the ring started and returned with a time constant of 60 to 80 ns, and the ring's frequency drifted by several percent with it. The loop crossed unity gain at only 2.4 MHz. Each input pair ran on a 5 uA tail into a 1 pF Miller capacitor, and the 38 pF output capacitor put the output pole near 10 MHz at light load by hand estimate, so the amplifier could not simply be made faster. A 0.2 mA load step took 150 ns to come within 1 mV.

The tails now carry about 47 uA each into wide input pairs (w=16u l=1u), the Miller capacitor is 0.86 pF and the output capacitor 6.1 pF, which keeps the output pole above the crossover at 0.1 mA. A 0.15 pF capacitor across R1 cancels the pole of the divider tap. The loop crosses at 24 MHz with 56 degrees of phase margin at 0.1 mA, and the bench's settle_ns is 15 ns at tt.
