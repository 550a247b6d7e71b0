# tuning: the bias has a second DC solution

The tuning bench's DC transfer was cut from three sweeps of all 4096 codes to sweeps of the DAC's two segments. In one run with three separate DC sweeps, at tt with the output held at 392 mV, the first sweep (binary codes) stayed on the usual solution (vreg 0.8029 V), and the second and third landed on another: vreg 0.8093 V and 5% more DAC current at every code (897.5 uA against 853.6 at code 4095 with the output held). One-point sweeps started from the end of a full-scale sweep landed on yet other points, 3.8% high at code 4095, and the first point of a sweep, solved afresh, read 0.47 uA at code 0 where its neighbour read 3.6 nA. Within one sweep, where each point starts from the last, the solution did not move.

Cause: the operating point that starts each DC analysis is solved from scratch, and the bias (bandgap, regulator and the DAC's cascode bias) has more than one solution that Newton can reach. Which block holds the second solution has not been found; every bench that starts from an operating point may land on it.

Fix in the bench: one sweep a held voltage through all three parts, its first point dropped, and a check that fails the bench if vreg moves by more than 1 mV over the held sweeps. The second solution itself is open.
