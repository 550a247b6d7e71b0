# regulator: ready rose with the tap while the rail was at 42%

With 10 pF across R1, the tap follows vreg within the loop's bandwidth, so the loop brings the tap to `sense` within about 1 us of the supply ramp. The capacitor's own charge then settles through R1 with a time constant of about 0.7 us. The ready comparator's `mark` was a point on R1 a few millivolts above the tap, so it rose with the tap too. In a 20 us start-up at tt and 27 C, ready rose at 1.07 us with vreg at 42% of its final value, and vreg came within 5% only at 3.03 us. The regulator bench still read ready_us = 1.07 us, because it times the ready edge and not the rail.

`mark` now sits on a copy of the divider at ten times its resistance and with a tenth of the NTAT and offset currents, which has no capacitor and follows vreg at once. At the target (tt, 27 C) the copy's tap is 0.9 mV below `sense`, at which the loop holds the main tap, and `mark` is 10.5 mV above `sense`. With that fix alone ready rose at 3.19 us at tt and 27 C, against 3 us, and a 6 pF capacitor still gave 3.55 us at ss and -40 C.

A switch now draws 10 uA from the tap until ready rises, which charges the capacitor at about 1 V/us, and R1 settles the last 5% without overshoot. ready rises at 1.31 to 2.37 us at the nine points (regulator bench). The first version drove the switch from the comparator's common-source output `okb`, whose low level left it partly on: vreg rose by 3 mV at ff and 125 C with a 0.13 um switch and by 21 mV with a 1 um one. The switch is now driven from the full-swing `readyb`, and vreg at ff and 125 C is back at 0.6364 V.
