# idac: a false operating point with a wide cascode-bias copy

When the cascode bias copy went from 1.25 to 10 uA, its NMOS mirror and weak
PMOS diode were first drawn as single devices eight times wider (w=8u l=4u
and w=6u l=2u). The idac bench at tt and 27 C then solved the carry code 1855
to an operating point with 1.69 A in iosc, and dac_corners read 434852%,
although ngspice reported no failure (idac bench on that copy, sim run; the
copy was not kept). The other eight points and the dac_start bench were
normal.

Fix: the copy's NMOS diode, its sink and the weak diode are eight fingers of
the earlier sizes (w=1u l=4u m=8, w=0.75u l=2u m=8), the same current density.
On them every code of the idac bench converges at the nine points, and the
transfer matches the earlier 1.25 uA copy within 0.01 uA.
