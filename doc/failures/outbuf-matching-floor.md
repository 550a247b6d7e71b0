# outbuf: edge spread not halved at the ring's gate area

The aim was half of the committed buffer's delay spread. The outbuf bench (eight pairs, schematic) gives 4.21 ps at tt as the RMS of four mismatch samples of 16 instances each (`signoff sim -j 1 signoff/ring_multiplier.toml outbuf --corner tt --samples 4`: 4.06, 3.74, 4.29 and 4.70 ps).

The same deck was run by ngspice on the kit's tt mismatch models with seeds 1 to 4, which reproduce signoff's samples value for value, with `mm_ok=0` on every device outside one group:

| mismatch only on | delay sigma |
|---|---|
| pull-downs, w=1u l=0.26u | 2.85 ps |
| keepers, w=0.3u l=0.5u | 0.45 ps |
| first inverter and its dummy, l=0.13u | 1.69 ps |
| second and output inverters, l=0.13u | 1.93 ps |

The pull-down term is the threshold spread of its 0.26 um² gate (7.6 mV) over the input's slope at the trip point (2.6 mV/ps in the bench), so only more gate area on the ring node lowers it. The inverter terms come mostly from the kit's 2 nm length spread at 0.13 um, which acts on the whole 176 ps from the shift node to the output.

Attempts, run the same way on the same four seeds:

| change | delay sigma | delay | node load |
|---|---|---|---|
| committed buffer | 4.21 ps | 282 ps | 6.75 fF |
| pull-downs w=2u l=0.26u | 3.52 ps | 249 ps | 13.47 fF |
| pull-downs w=1.5u l=0.26u, keepers w=0.45u | 3.75 ps | 275 ps | 10.11 fF |
| output inverters w=12u/6u l=0.26u | 5.06 ps | 382 ps | 6.75 fF |
| second inverter w=4u/2u l=0.26u | 5.07 ps | 346 ps | 6.75 fF |
| rising path skewed (first 1.2u/0.3u, second 1u/1.5u, output 6u/1.5u) | 3.89 ps | 240 ps | 6.75 fF |
| inverter pair on vreg ahead of the level shifter | 6.60 ps | 389 ps | 6.01 fF |
| both output edges from the pull-downs through a pulse-set latch | 6.15 ps | 399 ps | 6.75 fF |

Node load is the charge drawn from one ring node over its rising edge, divided by the swing (the bench's `node_cap_ff`). Length in the inverter chain costs more delay than it saves in spread, and the extra stages of the vreg inverters and the latch add their own. The skewed chain lowers the spread by 8%, which is within the estimate's own scatter, and lengthens the falling edge by 126 ps at tt and 178 ps at ss, 125 C, which the divider cannot spare.

Not fixed. Halving the spread needs about four times the pull-down gate area on each ring node, and the failure note on the input pair's ring load shows that a few femtofarads there move the ring's current by tens of percent. The buffer can follow once the ring itself is rebuilt with larger devices.
