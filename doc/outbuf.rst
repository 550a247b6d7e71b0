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

The buffer is judged in the ``ring`` bench, whose setup is described in the ring documentation. The figures below are from that bench at tt (1.2 V, 27 C) on the schematic, run with ``signoff sim signoff/ring_multiplier.toml ring --corner tt --samples 0``, with the ring at 400.8 MHz.

==========================  ===========  ==========================================================
Figure                      Value        Definition
==========================  ===========  ==========================================================
``ring.outbuf_delay_ps``    277.7 ps     out0 rising edge after the rising p0/n0 crossing
``ring.duty_pct``           62.4 %       high time of out0 over the period
``ring.outbuf_ua``          424.3 uA     vdd current of all eight instances, 50 fF loads included
==========================  ===========  ==========================================================

The eight instances take 0.51 mW at 400 MHz, of which the 50 fF loads account for 0.23 mW.

Limitations
-----------

Only the tt corner has been simulated, on the schematic. The buffer switches on the single-ended level of ``inp`` rather than on the crossing of ``inp`` and ``inn``, so the shape of each ring edge enters its delay. Under mismatch this makes the eight output edges spread by 8 to 26 ps in six local samples, most of it from the ring, as described in the ring documentation. A variant with a shared tail under the two pull-downs, meant to make the shifter sense the crossing, was tried and gave a longer delay and no smaller spread.
