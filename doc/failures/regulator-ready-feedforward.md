# regulator: ready rose with the tap while the rail was at 42%

With 10 pF across R1, the tap follows vreg within the loop's bandwidth, so the loop brings the tap to `sense` within about 1 us of the supply ramp. The capacitor's own charge then settles through R1 with a time constant of about 0.7 us. The ready comparator's `mark` was a point on R1 a few millivolts above the tap, so it rose with the tap too. In a 20 us start-up at tt and 27 C, ready rose at 1.07 us with vreg at 42% of its final value, and vreg came within 5% only at 3.03 us. The regulator bench still read ready_us = 1.07 us, because it times the ready edge and not the rail.

`mark` now sits on a copy of the divider at ten times its resistance and with a tenth of the NTAT and offset currents, which has no capacitor, so it follows vreg at once. At the target the copy's tap is 1.2 mV below the main tap and `mark` is 10.3 mV above `sense`. With that fix alone ready rose at 3.19 us at tt, 27 C and at 3.55 us at ss and -40 C with a 6 pF capacitor, against 3 us. A 5 uA sink, switched on from the comparator's inverted output while vreg is below the ready threshold, now draws the capacitor's charge through the tap at 0.5 V/us. It stops when ready rises, and R1 settles the last 5%. ready then rose at 1.66 us at tt, 27 C (vreg at 90% of its final value, within 5% at 2.2 us, because the bias is still settling) and at 2.60 us at ss and -40 C.
