# Injection pulse narrower than 80 ps at the fast corners

The width was set by four minimum inverters, so it followed the gate speed of the corner. The injpulse bench gave 100 ps at tt, 144 ps at ss_hot and 68 ps at ff_cold against the 80 to 150 ps window, and no single chain fits, because a gate delay spreads further between the corners than the window allows.

Two starved delay lines were tried first, in runs of the bench deck by hand. A current-starved stage inside the chain, its NMOS switch above a copy of the ring's tail, still gave 110, 158 and 76 ps (injpulse bench, three corners), because the tail's large drain took most of the node's charge the moment the switch closed. With the tail at the output instead the stage took over 700 ps. A starved stage followed by one inverter, set to 100 ps at tt, cut the pulse to a 54 ps runt at ss_hot. The NAND and the driver need over 110 ps from ``r`` to bring ``inj`` to full swing there, and a pulse that ends sooner never gets there.

Fix: the pulse now ends when the later of two paths arrives. A gate path of three inverters is the longer one at the slow corners, and a PMOS path starved by a copy of half a ring tail is the longer one at the fast corners (injection pulse generator page). The bench gives 108, 138 and 88 ps at tt, ss_hot and ff_cold, so the row pulse_width is met.

Not fixed: at ff and 125 C the bench gives 78 ps, and 80 ps at the current that holds 400 MHz there, while ss at -40 C gives 148 ps. The starved path still changes about 1.5 times between those two crossings, because the turn-on of its switch and the threshold of the NMOS that senses it behave like gate delays. The narrower pulse at ss_hot also left injection_skew at 14.56 ps against 15 ps. A stage on the ring's rail, starved like a ring stage, would follow the ring's own delay more closely, but it needs a level shifter back to vdd and was not built.
