# Rail settling in the loop deck

A 200 ns free-running run of the whole deck at tt showed vreg rising from
0.906 V to 0.931 V as the ring started and drifting back with a time constant
of 60 to 80 ns. The ring moves about 0.16% in frequency for 1 mV of vreg, so its
frequency wandered by several percent, the characterisation window saw a moving
target, and a tracking loop that moves 1/8 LSB (0.005%) a reference cycle could
not follow. A 5 ps and a 20 ps time step gave the same periods, so the wander is
the circuit's.

Fix: the regulator was redesigned for settling within 20 ns after a 0.2 mA load
step (see the regulator's page), and the characterisation measures the ring
over one reference cycle starting 30 ns after its preset start.
