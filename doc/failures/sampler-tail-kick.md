# sampler: the sense amplifier's tail lifted the hold nodes

Behind the sampling switches, the sense amplifier with a clocked PMOS tail did not decide within
300 ps at tt. Its tail node floats to about 0.2 V in reset and jumps to vdd when the clock falls,
and the jump coupled through the input pair onto the 3 fF hold nodes, which rose by about 0.4 V.
The pair then had little gate drive left.

Fix: a PMOS current source of about 50 uA as the tail, conducting in reset too, into the reset
switches. The tail node stays put when the comparison starts. The sampler loads on stages 1 to 3
copy this conducting state.
