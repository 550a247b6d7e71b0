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
iosc        input      DAC current into the NMOS diode, 0.48 V at 0.40 mA
inj         input      injection pulse, vdd logic, active high
p0..p3      output     phases 0, 45, 90 and 135 degrees, 0 to vreg swing
n0..n3      output     phases 180, 225, 270 and 315 degrees, 0 to vreg swing
==========  =========  ===================================================================

Sizing
------

The ring has 45 devices: eight tails, 32 inverter devices, the diode and four switches.

* Node load. The vreg current at 400 MHz (131 uA) is 8 C V f with one full charge of each node per cycle, which gives C = 45 fF per node. Of this, 15 fF is the sampler input and wire estimate, and two outbuf inputs (w=1u l=0.26u) add about 5 fF.
* Tail current. The tails are w=8.6u l=2u against a diode of 4 x w=14u l=2u, so each tail carries about 61 uA at iosc = 0.40 mA. A starved half swing takes C (vreg/2) / I = 45 fF x 0.45 V / 61 uA = 330 ps, and eight such delays give 379 MHz against 401 MHz simulated. The tails are long for matching and flicker, and the diode sits at 0.37 to 0.56 V over 0.167 to 0.65 mA, which leaves headroom for the DAC's cascoded cells.
* Main devices. The PMOS (w=3u) and NMOS (w=2u) are at minimum length. With longer or narrower main devices the edge rates were set by the switches rather than the tails and the frequency stopped following iosc (see the failure note on device-limited frequency). Twice the minimum length was kept for the latch devices, where speed allows it.
* Latch. The latch PMOS (w=0.5u l=0.26u) carries about 20 uA at full gate drive from a 0.9 V rail, a third of the tail current, so it holds the level without stalling the starved fall. The latch NMOS (w=0.3u l=0.26u) sits on the tail.
* Injection switch. The switch is w=2u l=0.13u. A phase-response sweep of one pulse (1.2 V, 20 ps edges, 100 ps top, through 1 kOhm) at iosc = 0.40 mA, run outside the benches, gave a correction slope of 1.0 ps per ps of phase error near the no-correction point, so one pulse removes nearly all of a small error. The no-correction point has the free-running crossing 21 ps after the pulse centre. The largest correction from one pulse is 146 ps in one direction and 214 ps in the other, which limits the frequency error that injection alone can hold to about 0.7% at a 50 MHz reference. With w=1u the slope was 0.73 and the largest corrections 93 and 165 ps. The ring never stopped during the sweep.

Ring bench
----------

The ``ring`` bench (``benches/ring.py``) runs the top level's ``ring_core``, which holds the ring with every load that it has in the loop: the injection pulse generator and switch, both samplers and their dummies, the eight outbufs, the divider and its input dummies, and the wire capacitors. Each ``clk_out`` pin carries 50 fF. The reference is held low, ``inj_en`` is low and the ratio is 8. ``vreg`` is an ideal source at the value that the bandgap and regulator give at their operating point in the same sample, loaded by the ring's own mean current. ``iosc`` is fed from an ideal current, and a secant on log current against log frequency sets it until ``clk_out0`` runs within 0.1% of 400 MHz. The spacing error is taken on the last of these transients.

The rising edges of ``clk_out0`` to ``clk_out7`` at vdd/2 are compared with a grid of period/8 steps starting at each ``clk_out0`` edge. Each output's deviation is averaged over four whole cycles, the mean over the eight outputs is removed, and ``spacing_err_ps`` is the largest remaining magnitude. The bench also prints the rail, the current and the ring's vreg current. The row phase_spacing takes the mean plus three standard deviations over 30 mismatch samples at tt. Its figure on the ring and buffer below comes from the sign-off run and is given in the README. A wider ring with a crossing-sensing buffer reached 19.2 ps on this bench but was not adopted (see the failure note on the wider ring).

The figures below were taken on the earlier stand-in bench (``vreg`` at 0.90 V through 2 Ohm, a 10 fF sampler stand-in on each node), at tt on the schematic.

========================  ===========  ===========================================================
Figure                    Value        Definition
========================  ===========  ===========================================================
``freq_mhz``              400.81 MHz   out0 frequency at iosc = 0.40 mA
``freq_low_mhz``          181.98 MHz   the same at 0.167 mA
``freq_high_mhz``         483.55 MHz   the same at 0.65 mA
``supply_ua``             130.86 uA    mean vreg current at 0.40 mA
========================  ===========  ===========================================================

The ``ring_start`` bench ramps ``vreg`` from 0 to 0.90 V in 1 us with every ring node at 0 V and 1 mV on ``p0``, and counts out0 cycles in the following 1 us. It has no entry in the sign-off configuration, so it was run with plain ngspice on the tt corner libraries (about 5 minutes).

==========================  =======  =======================================
Figure                      Value    Definition
==========================  =======  =======================================
``ring_start.cycles``       365      cycles in 1 us at iosc = 0.34 mA
``ring_start.cycles_low``   92       cycles in 1 us at iosc = 0.10 mA
==========================  =======  =======================================

A sweep of the rail at fixed current, outside the benches, gives the following frequencies in MHz.

===========  ==========  ==========  ==========
iosc         vreg 0.8 V  vreg 0.9 V  vreg 1.0 V
===========  ==========  ==========  ==========
0.167 mA     188         182         166
0.40 mA      317         401         449
0.65 mA      365         484         596
===========  ==========  ==========  ==========

Limitations
-----------

Only the tt corner has been simulated, on the schematic.

The frequency bends over above 0.40 mA. A fit of period against 1/iosc through the 0.167 and 0.40 mA points predicts 600 MHz at 0.65 mA, against 484 MHz simulated, because the unstarved rising edge takes a growing share of the period. For the same reason the frequency rises with ``vreg`` at 0.40 mA and above (0.16% per mV at 0.40 mA), while at 0.167 mA it falls slightly, as equation 2 expects. The rail table of the regulator must be made with these slopes.

The phase spacing misses its limit under mismatch. Six local mismatch samples at tt with plain ngspice (the kit's MOS mismatch models, seeds 1 to 6) gave spacing errors of 10.3 to 20.7 ps, a mean of 14.2 ps and a standard deviation of 3.9 ps, so the mean plus three sigma is about 26 ps against 15 ps. The differential crossings of the ring nodes deviate by only 4 to 11 ps in the same samples, but the single-ended rising edges at mid-swing, which the outbufs sense, deviate by 7 to 18 ps. Enlarging the outbuf devices by four in area, the main PMOS, the main NMOS or the latch devices one group at a time did not reduce the error, so the fix will have to make the outbuf sense the differential crossing or enlarge the whole ring together. The signoff mismatch run of 30 samples has not been run on the final sizes.
