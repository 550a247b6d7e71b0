# idac: the search ran while the DAC's bias was still rising

The code search decided its first bits while the DAC's gate lines were still
far from their operating point, so a cold start from reset never locked. The
idac's source gate line ``ibias`` (4,149 source gates then) was pulled down from
near vdd by the bandgap's 10 uA alone, and the cascode line ``pcas`` by a
1.25 uA copy of the unit current. Until ``pcas`` came down, the input cascode
kept the diode from conducting, ``ibias`` overshot, and the DAC current rose
past its final value before settling. The sequencer waited only for the
readies, which follow the rail, so the search's first counted window opened
1.7 to 2.2 us after ``en`` at tt.

The ``dac_start`` bench (bandgap, regulator and DAC at code 2048 into the ring
held by its switch, from ``en`` on a settled supply) read the DAC current 27,
29 and 52% off its settled value at that window at tt at -40, 27 and 125 C,
and put its settling to 0.1% at 9.1 to 12.3 us after ``en`` (sim run of
ebe2c91). With the model's DAC given the same late rise, the model's cold start
at tt did not lock within its 100 us bound at N = 8 or 9 from any seed. The
benches had missed it, because the model started with the DAC settled and the
transistor loop benches start from preset codes and voltages.

Fix, in two parts:

- The cascode bias copy is 48 units, 10 uA in place of 1.25 uA, and its NMOS
  mirror and weak PMOS diode have eight fingers of the earlier size, so
  ``pcas`` keeps its voltage and comes down soon after ``ibias``. The DAC is
  then within 0.1% 3.6 to 5.2 us after ``en`` at the nine points.
- The sequencer holds the search for 256 reference cycles after both readies
  count, once after each enable, so the first counted window opens 6.6 to
  7.8 us after ``en``. The ``dac_start`` row then reads at most 0.013% at the
  nine points, against 0.1%.

A faster ``ibias`` was tried first and not kept: 40 uA from the bandgap into
an input diode and cascode of 192 units brought the DAC within 0.1% 1.5 to
3.1 us after ``en`` (dac_start bench, sim runs of 79f04a8), but the line's
wider bandwidth passed more of the bias's noise, and the jitter bench at tt
gave 9.03 ps in band with 4.30 ps from the DAC and its bias (sim run of
79f04a8), against 8.27 ps and 2.71 ps on the 10 uA bias of this release (sim run).

The model's DAC gives no current for a dead time after ``en`` and then rises
in first order. The model bench fits both from the same run at its corner, so
lock_time covers the bias start. The fit first went through the run's last 1%
and 0.1% excursions; on the final bias that put the rise before ``en`` at tt
(dac_start bench, sim run), because the current overshoots and then settles
slowly, so the fit now goes through its first crossing of half the settled
current and its last 0.1% excursion.
