# regulator, DAC bias and DAC current: the first redesigns

Three block redesigns met their own benches: the regulator with two low input pairs and a PMOS
output mirror (rail 0.775 to 0.990 V at every process corner from -40 to 125 C, line and load
within 3 mV at most points), the DAC's cascode bias from a copy of the unit current (worst step
0.098 to 0.110% at the nine points), and a threshold-referenced DAC reference current (tempco
3.64%, 3.79% and 6.19% and supply drift 0.41%, 0.95% and 0.53% at tt, ss_hot and ff_cold).

With the three of them and the ring, samplers and pulse generator of this release, the transistor
loop held no cycle in lock at any corner: at tt the phase error ran from -150 to -590 ps and the
ring slipped a cycle every ten reference cycles, while the code moved by only one LSB in five
cycles. The free runs of the same bench put 400 MHz at code 1342, and the loop ran about 0.3%
slower than that at code 1344.

## Cause: the regulator alone

The loop bench was then run at tt (`signoff sim -j 1 signoff/ring_multiplier.toml loop --corner
tt`, schematic) on the committed blocks with one redesign each:

| redesign in place | lock_cycles | code_offset_lsb | spur_dbc |
|---|---|---|---|
| DAC cascode bias from the unit current | 42 | +0.05 | -31.74 |
| threshold-referenced DAC current | 34 | -0.16 | -32.19 |
| regulator | 0 | -0.24 | -21.32 |

With the redesigned regulator the phase error drifts by about 65 ps a reference cycle and the ring
slips a cycle every eight to fifteen reference cycles for the whole microsecond. A 300 ns copy of
the same loop deck that also saved the rail points to the free runs: after
the start point (ring stopped) the redesigned regulator's rail rises to 0.926 V at 10 ns, falls to
0.886 V at 60 ns and settles at 0.897 V only after about 150 ns, while the committed regulator's
rail peaks at 0.932 V at 5 ns, is within 2 mV of 0.9087 V by 30 ns and sits there from about 40 ns on. The bench's free runs end
at 45 to 68 ns, so with the redesigned regulator they measure the ring on a rail that is still
moving by several millivolts, and below a 0.9 V rail the ring moves by about 0.14% a millivolt (233 and 297 MHz at 0.75 and 0.90 V in the review's bare-ring runs at 0.25 mA). The
likely result is a target and preset off by more than the injection holds; the ring's frequency
in the loop after the rail settles was not measured on its own.

The threshold-referenced DAC current was then tried alone on the committed regulator in the tempco
bench (`signoff sim -j 1 signoff/ring_multiplier.toml tempco --corner CORNER`, schematic): drift
3.556% at tt and 7.164% at ss_hot, but 55.844% at ff_cold, where at 125 C the ring fell to
176.5 MHz at the 27 C code and the committed regulator let vreg rise to 1.174 V. Its current
falls with temperature to match a ring on a regulated rail, and the committed regulator does not
hold the rail at ff and 125 C (review finding R15), so the two do not work together, and the
worst corner of temperature_drift would go from 34.56% to 55.8%.

So the DAC cascode bias was adopted (see the idac page); the DAC current and the regulator stay set
aside together, until the regulator settles within the first reference cycle after the ring
starts, or the bench's free runs start from a settled rail. Neither is in the project any more.

The DAC bias from a copy of the unit current was adopted (DAC page). The regulator of this release is a later design, fitted to the rail table of the ring's new operating point, with no capacitor across R1 and a load step that settles within 20 ns (regulator page). The threshold-referenced DAC current was dropped, because the DAC's reference stays PVT-insensitive.
