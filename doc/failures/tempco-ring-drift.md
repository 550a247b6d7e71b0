# tempco: the ring's own drift at fixed current

The first tempco run at tt (27 C code 1490, 400.03 MHz) gave 321.8 MHz at
-40 C and 537.7 MHz at 125 C, a drift of 34.4% against the specification's 4%.
A copy of the deck with a 0 V source in series with `iosc`, run outside the
bench, shows that neither the DAC nor the rail causes it. The DAC current is
248.9, 249.6 and 252.4 uA at -40, 27 and 125 C. With vreg held by an ideal
source at its 27 C value (0.9088 V) the ring still runs at 328.4 MHz at -40 C
and 541.8 MHz at 125 C. The rail rises to 0.971 V when cold, which moves the
ring by only -2% (328.4 to 321.8 MHz for +63 mV), so no rail that the
regulator can set would cancel the drift.

The ring is starved on its pull-downs only. A falling node needs to pull only
far enough below vreg to turn on the next stage's unstarved PMOS, so the delay
most likely follows C |Vtp| / I, and |Vtp| falls as the temperature rises.

Fix: the DAC's reference current ``ibias_dac`` is now threshold-referenced
in the bandgap and falls with temperature about as fast as the ring speeds up
(12.89, 11.31 and 8.13 uA at -40, 27 and 125 C at tt in the ``bandgap``
bench). The ring itself and the regulator are unchanged. The figures that
result are in the temperature and supply drift page.
