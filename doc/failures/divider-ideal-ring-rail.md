# divider: ring frequency taken on an ideal rail

The divider bench measured f4095 on a ring of its own, fed by an ideal 0.9 V
rail and an ideal 10 uA bias. The regulator sets the rail anywhere from about
0.75 to 1.0 V and loses regulation when fast and hot, so that ring was not the
one the divider must follow. At ff and 125 C it read 937 MHz and the speed row
passed with exactly 20%.

Fix: the bench now runs the whole ring multiplier at code 4095, with the
bandgap, regulator and idac, the samplers clocked by the reference, the divider
on out[0] and 50 fF on every output. f4095 is taken over one reference cycle
after the rail has settled, as in the tuning bench, and the divider path then
runs from the vreg that the top level reached in that run.
