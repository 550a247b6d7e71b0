# regulator, DAC bias and DAC current: the redesigns were set aside

Three block redesigns met their own benches: the regulator with two low input pairs and a PMOS
output mirror (rail 0.775 to 0.990 V at every process corner from -40 to 125 C, line and load
within 3 mV at most points), the DAC's cascode bias from a copy of the unit current (worst step
0.098 to 0.110% at the nine points), and a threshold-referenced DAC reference current (tempco
3.64%, 3.79% and 6.19% and supply drift 0.41%, 0.95% and 0.53% at tt, ss_hot and ff_cold).

With the three of them and the ring, samplers and pulse generator of this release, the transistor
loop held no cycle in lock at any corner: at tt the phase error ran from -150 to -590 ps and the
ring slipped a cycle every ten reference cycles, while the code moved by only one LSB in five
cycles. The free runs of the same bench put 400 MHz at code 1342, and the loop ran about 0.3%
slower than that at code 1344. The cause was not found before the release, so the three blocks are
kept on the branch detector-wip with their benches' figures, and the rows they address stay open.
