Ring oscillator (ring)
======================

Design
------

The ring is the four-stage differential current-starved oscillator of Kavala et al., "A PVT-compensated 2.2 to 3.0 GHz Digitally Controlled Oscillator for All-Digital PLL", Section II.3 (Fig. 5). Its frequency follows the tail current as in equation 2 of that paper, f = I / (2 N C V), and the tail current is a copy of the DAC current on ``iosc``.

Each output node has a main inverter and a latch inverter. The main inverter's PMOS pulls the node up to ``vreg``, and its NMOS pulls it down through the node's own NMOS tail. The latch inverter takes the stage's other output, so the two latch inverters of a stage are cross-coupled and keep ``p`` and ``n`` complementary. The latch NMOS shares the tail with the main NMOS, so every pull-down in the ring is starved, while the pull-ups are not. A falling edge is therefore set by the tail current, and the rising edge of the opposite node follows it quickly.

Stage k takes its ``p`` input from ``n(k-1)`` and its ``n`` input from ``p(k-1)``. Stage 0 closes the loop with the twist (``p0`` from ``p3`` and ``n0`` from ``n3``), which gives the odd number of inversions that four differential stages need. The phases ``p0``, ``p1``, ``p2``, ``p3``, ``n0``, ``n1``, ``n2`` and ``n3`` then lag one another by 45 degrees, and the top level numbers ``clk_out0`` to ``clk_out7`` in that order.

A diode-connected NMOS (``xdiode``) takes the DAC current on ``iosc`` and biases the eight tails, each of which carries 0.154 of ``iosc``. The injection switch ``xswitch0`` is an NMOS across ``p0`` and ``n0`` with its gate on ``inj``. While ``inj`` is high it shorts the two nodes of stage 0 and pulls its crossing onto the pulse. Stages 1 to 3 carry the same device with its gate on ``vss`` (``xdummy1`` to ``xdummy3``), so every node sees the same load.

At power-up every node starts at 0 V while ``vreg`` rises, so ``p`` and ``n`` are equal in every stage. The common-mode loop of four inverting stages is bistable and can hold a state in which alternate stages sit high and low with only the latches opposing it. The ``ring_start`` bench covers this case. With the sizes below the ring leaves the symmetric state and oscillates at both currents tried, so no start-up device is fitted.

Ports
-----

==========  =========  ===================================================================
Port        Direction  Description
==========  =========  ===================================================================
vreg        supply     ring rail, 0.75 to 1.0 V
vss         supply     0 V
iosc        input      DAC current into the NMOS diode, 0.40 mA for 400 MHz at tt
inj         input      injection pulse, vdd logic, active high
p0..p3      output     phases 0, 45, 90 and 135 degrees, 0 to vreg swing
n0..n3      output     phases 180, 225, 270 and 315 degrees, 0 to vreg swing
==========  =========  ===================================================================

Sizing
------

The ring has 45 devices: eight tails, 32 inverter devices, the diode and four switches.

* Node load. The vreg current at 400 MHz (152 uA) is 8 C V f with one full charge of each node per cycle, which gives C = 52 fF per node. The node carries the gates of the next stage and of its own latch, one switch or dummy, one sampler input or its dummy, the ``inp`` of one outbuf and the ``inn`` of another (w=3u l=0.13u each), and 5 fF of wire times ``wire_scale``.
* Tail current. The tails are w=8.6u l=2u against a diode of 4 x w=14u l=2u, so each carries 0.154 of ``iosc``, 62 uA at the 0.40 mA that gives 400 MHz at tt. The tails are long for matching and flicker.
* Main devices. The NMOS (w=3u) and PMOS (w=4u) are at minimum length. With longer main devices the edges are set by the switches rather than the tails and the frequency stops following ``iosc`` (see the failure notes on device-limited frequency and on matching sizes). Both are wider than their speed needs. The PMOS turns on as the previous stage falls at about 0.8 mV/ps and the NMOS as it rises, so their threshold mismatch enters the edges directly. Wider still, they would push the current for 400 MHz above 0.4 mA.
* Latch. The latch PMOS (w=0.7u l=0.26u) holds the level without stalling the starved fall. The latch NMOS (w=0.6u l=0.26u) sits on the tail and was doubled in width with the main PMOS for matching.
* Injection switch. The switch is w=2u l=0.13u. A phase-response sweep of one pulse on the first sizes (1.2 V, 20 ps edges, 100 ps top, through 1 kOhm, iosc = 0.40 mA, run outside the benches) gave a correction slope of 1.0 ps per ps of phase error near the no-correction point and largest corrections of 146 and 214 ps. It has not been repeated on the present sizes.

Ring bench
----------

The ``ring`` bench (``benches/ring.py``) runs the top level's ``ring_core``, which holds the ring with every load that it has in the loop: the injection pulse generator and switch, both samplers and their dummies, the eight outbufs, the divider and its input dummies, and the wire capacitors. Each ``clk_out`` pin carries 50 fF. The reference is held low, ``inj_en`` is low and the ratio is 8. ``vreg`` is an ideal source at the value that the bandgap and regulator give at their operating point in the same sample, loaded by the ring's own mean current from the first transient. ``iosc`` is fed from an ideal current, and a secant on log current against log frequency sets it until ``clk_out0`` runs within 0.1% of 400 MHz, which takes two to four transients of 18 ns. The spacing error is taken on the last of these.

The rising edges of ``clk_out0`` to ``clk_out7`` at ``vdd``/2 are compared with a grid of period/8 steps starting at each ``clk_out0`` edge. Each output's deviation is averaged over the four whole cycles after 8 ns, the mean over the eight outputs is removed, and ``spacing_err_ps`` is the largest remaining magnitude. The bench also prints the rail, the current and the ring's vreg current. A sample takes about 50 to 75 s.

Results
-------

All figures are from the schematic at tt (1.2 V, 27 C). The nominal run is ``signoff sim signoff/ring_multiplier.toml ring --corner tt --samples 0`` (41 s). The mismatch run is the same bench with ``--samples 30`` (seeds 1 to 30, 55 s a sample on average and 78 s at most, 15 minutes on two threads). It was made before the first transient was allowed to count when the rail moves by less than 0.3 mV, which saves one transient in most samples and does not change the measurement.

==========================  ===========  =================  ==========================================
Figure                      Nominal      30 samples         Definition
==========================  ===========  =================  ==========================================
``ring.vreg_v``             0.9067 V     0.882 to 0.933 V   rail from the bandgap and regulator
``ring.iosc_ma``            0.4026 mA    0.386 to 0.427 mA  current that gives 400 MHz
``ring.supply_ua``          152.0 uA     148 to 158 uA      mean ring current from ``vreg``
``ring.spacing_err_ps``     2.18 ps      4.74 to 17.87 ps   see above
==========================  ===========  =================  ==========================================

Over the 30 samples the spacing error has a mean of 9.72 ps and a standard deviation of 3.14 ps, so the mean plus three sigma is 19.2 ps against the specification's 15 ps. The row stays open. The nominal 2.18 ps alternates in sign from stage to stage and comes from the sampler dummies of the top level (see the failure note on them).

The ``ring_start`` bench ramps ``vreg`` from 0 to 0.90 V in 1 us with every ring node at 0 V and 1 mV on ``p0``, on stand-in node loads, and counts ``out0`` cycles in the following 1 us. It was run with ``signoff sim signoff/ring_multiplier.toml ring_start --corner tt`` (about 5 minutes).

==========================  =======  =======================================
Figure                      Value    Definition
==========================  =======  =======================================
``ring_start.cycles``       274      cycles in 1 us at iosc = 0.34 mA
``ring_start.cycles_low``   61       cycles in 1 us at iosc = 0.10 mA
==========================  =======  =======================================

The ``divider`` bench runs the ring at DAC code 4095 on a 0.90 V rail with stand-in node loads and reached 516 MHz (``signoff sim signoff/ring_multiplier.toml divider --corner tt``). This is not yet the top level's loads.

Limitations
-----------

Only the tt corner has been simulated, on the schematic, and the ring bench has not been run at ss_hot or ff_cold.

The phase spacing misses its limit. The outbuf gives about 4 ps sigma on each edge (outbuf bench). With the outbuf's mismatch switched off in a copy of the netlists (the kit's ``mm_ok=0`` on its devices), samples 1 to 6 gave 5.0 to 10.4 ps against 5.5 to 17.9 ps with it, so the ring and its other loads alone leave a mean of about 8 ps. In the ring, every edge starts when a main device crosses its threshold on an edge of the stage before, and the starved falls move at only about 0.8 mV/ps, so a few millivolts of threshold mismatch become several picoseconds. Wider devices reduce this only with the square root of their area, while the node load, and with it the current for 400 MHz, grows in proportion. Tails of four times the area at twice the length (a run of five samples on a copy of the top level with matched sampler dummies) made the ring starved enough that its delay followed every node capacitance, and the spread did not fall (see the failure note on long tails).
