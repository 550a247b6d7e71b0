# regulator: rail table of the extracted ring

The regulator was fitted to the rail table of the schematic ring with 5 fF of
estimated wiring on each node. The compact layout carries the same 5 fF of
wiring, but the extracted devices are simulated with the kit's post-layout
setting (``pre_layout=0``), which shortens the gate overlap in the model and
drops the fringe allowance that the schematic's devices carry. The extracted
ring therefore runs faster on the same rail and current. The rail bench at 334.6 uA (``signoff sim -j 1
signoff/ring_multiplier.toml rail --corner CORNER --at temp=T``, extracted
layout before the last track moves, about 5.2 fF a node) put the rail for
400 MHz 43 to 82 mV below the regulator's own rail, most at ss and -40 C. On
the old regulator the tt code would have fallen from 1606 to about 900, where
one code moves the ring about twice as far, and the rail at ss and -40 C would
have run the ring 30% fast at the tt code. A uniform shift of the rail alone
left up to 9% of frequency error at ss and -40 C.

Fix: the regulator was fitted again to the new table, a = -0.2568 V,
b = 1.643 and c = +0.294 mV/K against a = -0.3454 V, b = 1.885 and
c = +0.340 mV/K before. R2 went from 45.83 to 55.3 um (gain 4.06 to 3.54), the
NTAT mirror from 6:5 to 5.2:5 and the offset current from 0.37 to about
0.92 uA. The regulator bench then follows the table within 2 mV at tt and ff
but ss and 125 C at ff (6.3 mV high), and within 6.5 mV at ss and -40 C and
125 C.

The extracted ring needs only 0.593 V at ff and 125 C on this current, below
the 0.62 V floor of the row rail_table. A lower current hardly lifts it
(0.601 V at 270 uA and 0.611 V at 220 uA), so the row stays open at that
point. The ring_start bench now ramps the rail to 0.59 V and the ring still
starts at every corner.
