# idac: the search ran while the DAC's bias was still rising

The code search decided its first bits while the DAC's gate lines were still
far from their operating point, so a cold start from reset never locked. The
idac's source gate line ``ibias`` (about 4,300 units) was pulled down from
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

- The bandgap sinks 40 uA from the idac (12 fingers in its output mirror in
  place of 3), into an input diode and cascode of 192 units in place of 48, so
  the unit current is unchanged. The cascode bias copy is 48 units, 10 uA,
  with its NMOS mirror and weak PMOS diode eight times wider, so ``pcas``
  keeps its voltage. The DAC is then within 0.1% 1.5 to 3.1 us after ``en``
  at the nine points.
- The sequencer holds the search for 128 reference cycles after both readies
  count, once after each enable, so the first counted window opens 4.1 to
  5.0 us after ``en``. The ``dac_start`` row then reads at most 0.0021% at the
  nine points, against 0.1%.

The model's DAC gives no current for a dead time after ``en`` and then rises
in first order. The model bench fits both from the same run at its corner, so
lock_time covers the bias start. The model's cold start then locks within
25.5 us at the three corners.
