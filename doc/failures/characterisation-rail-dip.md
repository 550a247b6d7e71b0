# Frequency windows inside the rail's start-up dip

In a free run of the whole netlist at tt, vreg dips by about 15 mV once the
ring starts from its preset and recovers over some 30 ns. The ring moves about
0.16% for 1 mV of vreg, so one code is worth about 0.4 mV. The first
characterisation window, from 20 to 40 ns, read the frequency about 0.05%
(nearly one code) low against later windows, and lock runs started there
wandered by 5 to 10 ps from cycle to cycle.

Fix: frequency windows and lock runs start after 40 ns, when the rail has
settled. The aperture search keeps its earlier start, since it takes both the
crossing and the sclk edge from the same run.
