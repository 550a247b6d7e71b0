Output buffer (outbuf)
======================

Design
------

The output buffer turns one differential ring phase into a ``vdd`` swing and drives an external 50 fF load. It switches where ``inp`` and ``inn`` cross, so the shape of either single-ended ring edge does not enter its delay. Eight identical instances are placed, one on each phase, and each ring node carries the ``inp`` of one instance and the ``inn`` of another, so every node sees the same buffer load.

The input stage is a PMOS differential pair with an NMOS current-mirror load. A PMOS pair is used because the ring crosses at about 0.43 V, where an NMOS pair would leave its tail no headroom. The tail is a PMOS with its gate on ``vss``, which runs in triode and feeds the pair from ``vdd`` without a bias line. ``inn`` drives the diode side and ``inp`` the output side (``sense``), so ``sense`` falls when ``inp`` rises through ``inn``. That edge is driven by the mirror turning on, which is the faster of the two edges of this stage. Three inverters follow, so ``out`` rises in phase with ``inp``.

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
out     output     vdd swing, rises when inp rises through inn, into 50 fF
======  =========  ===============================================================

Sizing
------

The cell has 11 devices: the tail, the pair, the mirror and three inverters.

* Pair. The pair devices are w=3u l=0.13u. Their threshold mismatch, divided by the differential slew of the ring at its crossing (about 3.5 mV/ps), is the largest part of the buffer's spread. Wider devices load the ring, which then needs more current for 400 MHz.
* Mirror. The mirror devices are w=1u l=1u. Their gm is low against that of the pair, so their threshold mismatch counts for less at the input. At w=1u l=0.26u the mirror gave most of the spread (see the failure note on the first crossing detectors).
* Tail. w=4u l=0.26u with its gate on ``vss`` gives 94 uA while ``inn`` is low and 99 uA at the crossing (operating point at tt). While ``inn`` is high the diode side is off, the mirror copies nothing and the stage draws under 1 uA, so the tail averages about 47 uA over a cycle.
* Output chain. The inverters step up by about three (w=1.5u/0.75u, 4u/2u and 10u/5u for PMOS/NMOS). The last one drives 50 fF and the divider's clock input or its dummy.

Results
-------

The ``outbuf`` bench drives one instance from two pulse sources through 2 kOhm each, with a rise of 0.35 ns and a fall of 1.1 ns from 0 to 0.9 V at 400 MHz, which gives the ring's asymmetric edges and about its slew at the crossing. A second instance with its inputs swapped loads the two nodes as in the ring, and both outputs carry 50 fF and a gate of the divider's clock input. The bench prints the delay from each crossing of ``inp`` and ``inn`` to the following output edge and the ``vdd`` current of one instance. It has no row of its own. The buffer's share of the phase spacing is judged by the ``ring`` bench.

The figures below are from the schematic at tt (1.2 V, 27 C), from ``signoff sim signoff/ring_multiplier.toml outbuf --corner tt --samples 0`` and the same with ``--samples 30`` (seeds 1 to 30, a few seconds in all).

============================  ===========  ====================  ===================================================
Figure                        Nominal      30 samples            Definition
============================  ===========  ====================  ===================================================
``outbuf.delay_ps``           294.4 ps     287.4 to 306.1 ps     rising ``out`` edge after the rising crossing,
                                           (sigma 4.09 ps)       ``vdd``/2
``outbuf.delay_fall_ps``      297.7 ps     sigma 5.05 ps         falling ``out`` edge after the falling crossing
``outbuf.slew_mv_ps``         3.32 mV/ps                         ``inp`` - ``inn`` slew through the crossing
``outbuf.supply_ua``          124.2 uA     123.2 to 125.0 uA     ``vdd`` current of one instance, 50 fF load included
============================  ===========  ====================  ===================================================

The eight instances draw about 1.0 mA from ``vdd`` at 400 MHz, which is 1.19 mW against the 1.0 mW that the power budget gives the buffers. The tails take about 0.45 mW of this.

A breakdown on an earlier variant (pair w=4u), with mismatch left in one device group at a time over 16 samples, gave sigmas of 2.2 ps for the pair, 1.8 ps for the mirror, 1.7 ps for the first inverter and 1.4 ps for the last two inverters. Wider inverters, a wider tail and other mirror sizes did not lower the total.

Limitations
-----------

Only the tt corner has been simulated, on the schematic. The buffer's own spread, 4.1 ps sigma, is well above the 5 ps at 3 sigma that the budget gives each instance, and it is the larger part of the phase spacing error. The delay of almost 300 ps is set by the slow mirror node and the sense node rather than by the pair, so its mismatch enters at several points. The tail is set by its gate on ``vss``, so its current follows the supply and the process corner.
