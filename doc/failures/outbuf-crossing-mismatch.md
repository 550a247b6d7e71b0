# outbuf: crossing detectors spread more than the level shifter

Two crossing detectors with a w=1.3u l=0.26u PMOS pair were tried against the committed level shifter. In the first, diode loads on the pair drains were copied twice into an NMOS sink and a PMOS source on one sense node. In the second, the pair drains carried diode and cross-coupled NMOS loads and drove the committed level shifter. In a probe deck with the outbuf bench's ring-like edges at a 0.80 V swing and 20 local mismatch seeds at tt (schematic), the delay from the input crossing to the output had a standard deviation of 17.2 ps and 12.1 ps, against 3.8 ps for the level shifter. Tripling the first detector's currents (174 uA from vdd per instance) still gave 15.4 ps.

On the ring bench with the first detector, the first six mismatch samples gave 26.7, 17.8, 42.6, 32.3, 19.7 and 21.9 ps of spacing error, against 18.4, 15.0, 22.4, 8.7, 11.9 and 24.3 ps with the level shifter on the same seeds (tt, rail held at 0.8009 V, schematic), and the run was stopped there.

The pair is limited to about the level shifter's gate area by the ring's load (see the note on the input pair's ring load), so its own offset is no smaller than the level shifter's threshold spread. Each detector then spends 200 to 300 ps between the crossing and its switching node on currents of a few tens of microamps into mirror or latch nodes, and a few percent of current mismatch on that time outweighs what sensing the crossing gains. The level shifter trips on its input's fast rising edge, and its switching node falls about 140 ps after the crossing in the same deck. It was kept.
