# regulator: rail table of the extracted ring

The regulator was fitted to the rail table of the schematic ring with 5 fF of
estimated wiring on each node. The compact layout carries the same 5 fF of
wiring, but the extracted devices are simulated with the kit's post-layout
setting (``pre_layout=0``), which shortens the gate overlap in the model and
drops the fringe allowance that the schematic's devices carry. The extracted
ring therefore runs about 20% faster on the same rail and current (tuning
bench, ``extracted_ratio``). The rail bench at 334.6 uA on the extracted ring
(``signoff sim -j 1 signoff/ring_multiplier.toml rail --corner CORNER
--at temp=-40,27,125``) puts the rail for 400 MHz 45 to 83 mV below the first
regulator's rail, most at ss and -40 C, where the schematic ring sat at its
ceiling. On the first regulator the tt code would have fallen far below 1606,
and the ring at ss and -40 C would have run fast by some 30% at the tt code,
so the temperature drift at ss would have grown.

Tried: the regulator was fitted again to the extracted ring's table (netlists of 558ca68). The fit
a + b Vs + c (T - 27 C) of that table gives a = -0.2559 V, b = 1.640 and
c = +0.292 mV/K, against a = -0.3454 V, b = 1.885 and c = +0.340 mV/K for the
first regulator. R2 went from 45.83 to 55.3 um (gain 4.06 to 3.54), the NTAT
mirror from 6:5 to 5.2:5 and the offset current from 0.37 to about 0.92 uA.
The regulator's rail then fits a = -0.2371 V, b = 1.613 and c = +0.267 mV/K
and lies within 3.1 mV of the table at six points, 7.5 mV high at ss and
-40 C, 4.7 mV low at ss and 125 C and 7.4 mV high at ff and 125 C.

The extracted ring needs only 0.592 V at ff and 125 C on this current, below
the 0.62 V floor of the row rail_table, and a lower current hardly lifts it
(0.600 V at 270 uA and 0.609 V at 220 uA, rail bench with
``--at iosc_ma=0.27`` and ``--at iosc_ma=0.22`` at ff_cold and 125 C). The row stays open at that point. The regulator's rail there is
0.599 V. On the same netlists range_high fell to 452.2 MHz at ss_hot and the
loop bench's model_agreement to 27.18% at tt (failure note on the DAC's carry),
rows that the schematic meets, so this release keeps the first regulator and
the schematic ring in the models configuration until the drawn ring gets an
operating point of its own.
