Output buffer (outbuf)
======================

Design
------

The output buffer moves one ring phase from the ``vreg`` swing to a full ``vdd`` swing and drives an external 50 fF load. Eight identical instances are placed, one on each phase, and each ring node carries the ``inp`` of one instance and the ``inn`` of another, so every node sees the same buffer load.

The input stage is a cross-coupled level shifter. Two NMOS pull-downs take ``inp`` and ``inn`` and pull ``shift_x`` and ``shift_y`` down, and two cross-coupled PMOS keepers on ``vdd`` restore the high side. The keepers are long and narrow, so a pull-down at a ring level of about 0.53 V is enough to flip the stage. When ``inp`` rises, ``shift_x`` falls under its pull-down, and three inverters carry that edge to ``out``. Every rising edge of ``out`` is thus started by a pull-down rather than by a keeper, and ``out`` is in phase with ``inp``. A dummy inverter of the same size on ``shift_y`` keeps the two shifter nodes equally loaded.

The falling edge of ``out`` waits for ``shift_x`` to be restored by its keeper, which makes the high time longer than the low time (duty cycle 62%). Only the rising edges carry the phase information.

``vreg`` is not used inside the cell. The port is kept because the interface is fixed for all instances.

Ports
-----

======  =========  ===============================================================
Port    Direction  Description
======  =========  ===============================================================
vdd     supply     1.2 V (1.14 to 1.26 V)
vreg    supply     ring rail, not connected inside
vss     supply     0 V
inp     input      ring phase, 0 to vreg swing
inn     input      complementary ring phase
out     output     vdd swing, in phase with inp, into 50 fF
======  =========  ===============================================================

Sizing
------

The cell has 12 devices: four in the level shifter, a first inverter and its dummy, and two inverters of the output chain.

* The pull-downs are w=1u l=0.26u. In this kit a 0.26 um NMOS conducts more than a 0.13 um one at the low gate voltages of the ring (24 against 10 uA per um at 0.55 V), and it loads each ring node with about 2.5 fF.
* The keepers are w=0.3u l=0.5u and carry 18 uA at full gate drive. A pull-down passes this current at a gate voltage of 0.53 V, just above the middle of a 0.9 V swing.
* The output chain steps up by about three per stage (w=0.8u/0.4u, 2u/1u, 6u/3u for PMOS/NMOS). By hand estimate the last stage delivers about 0.8 mA and charges 50 fF to mid-swing in about 40 ps.

Results
-------

The buffer is judged in the ``ring`` bench, whose setup is described in the ring documentation. Its phase spacing figures are given there.

A probe deck outside the benches drives two instances with the outbuf bench's ring-like edges (0.35 ns rise and 1.1 ns fall at every point, through 2 kOhm, each node carrying the ``inp`` of one instance and the ``inn`` of the other) at the swing of the 400 MHz rail at three points, 50 fF on each output, schematic. The delay is taken from the rising ``inp``/``inn`` crossing to ``out`` at vdd/2.

=================  =========  ==========  ===========  ===================
Point              Swing      Delay       Supply       Delay sigma
=================  =========  ==========  ===========  ===================
tt, 1.20 V, 27 C   0.80 V     312.5 ps    53.1 uA      3.8 ps (20 seeds)
ff, 1.26 V, 125 C  0.636 V    314.6 ps    60.6 uA
ss, 1.14 V, -40 C  0.95 V     341.0 ps    49.5 uA
=================  =========  ==========  ===========  ===================

The supply is the vdd current of one instance with its 50 fF load. The delay sigma comes from 20 local mismatch seeds of the kit's MOS mismatch models at tt. On the ring bench at ff, 1.26 V and 125 C with the rail held at 0.636 V (see the ring documentation), all eight buffers switched on every cycle and the largest phase error was 0.11 ps without mismatch.

Limitations
-----------

The buffer switches on the single-ended level of ``inp`` rather than on the crossing of ``inp`` and ``inn``, so the shape of each ring edge enters its delay. Crossing detectors built on a PMOS pair were tried at the 0.80 V operating point and not adopted. Their input pair cannot have more gate area than the level shifter's pull-downs without moving the ring's current, and their slower internal nodes spread the delay by 12 to 17 ps (sigma, same probe deck) against 3.8 ps. On the ring bench one of them raised the spacing error in five of six mismatch samples. The failure notes on the mirror-loaded detector, the input pair's ring load and the crossing-detector mismatch give the figures.
