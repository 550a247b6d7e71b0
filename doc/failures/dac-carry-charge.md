# idac: charge of the cells that turn on at a binary carry

In the loop bench at tt on the extracted ring (``signoff sim -j 1
signoff/ring_multiplier.toml loop --corner tt``) the tracking integrator moved
the code from 1616 to 1615 at 121.5 ns, the first injecting edge of cycle 5.
That step turns the 16-unit binary cell off and the 8, 4, 2 and 1-unit cells
on. In the next reference cycle the transistor run read a phase error of
-37.5 ps against +10.6 and +12.0 ps in the cycles around it, while a one-code
step should have moved it by about +1 ps. The real-number model has no such
charge, so model_agreement read 27.18% against 20%.

A cell that is off lets its cascode and source nodes rise towards vdd. When
its switch closes, the charge on those nodes flows into ``iosc`` before the
cell settles to its own current, so every code step that turns cells on gives
the ring a short excess of current. With the ring's frequency rising only as
the 0.23 power of its current at 400 MHz, about 50 fC is enough for a 48 ps
phase step. The earlier runs never crossed a carry, because their first code
change turned a single cell on or off.

Not fixed in this release. A cell that steers its current to a dummy node
while off would keep those nodes at their running voltage, at the cost of a
second switch and an inverter in each of the 69 cells; the model would then
also need the step that remains.
