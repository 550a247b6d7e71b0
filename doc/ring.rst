Ring oscillator (ring)
======================

Design
------

The ring is the four-stage differential current-starved oscillator of Kavala et al., "A PVT-compensated 2.2 to 3.0 GHz Digitally Controlled Oscillator for All-Digital PLL", Section II.3 (Fig. 5). Its frequency follows the tail current as in equation 2 of that paper, f = I / (2 N C V), and the tail current is a copy of the DAC current on ``iosc``.

Each output node has a main inverter and a latch inverter. The main inverter's PMOS pulls the node up to ``vreg``, and its NMOS pulls it down through the node's own NMOS tail. The latch inverter takes the stage's other output, so the two latch inverters of a stage are cross-coupled and keep ``p`` and ``n`` complementary. The latch NMOS shares the tail with the main NMOS, so every pull-down in the ring is starved, while the pull-ups are not. A falling edge is therefore set by the tail current, and the rising edge of the opposite node follows it quickly.

Stage k takes its ``p`` input from ``n(k-1)`` and its ``n`` input from ``p(k-1)``. Stage 0 closes the loop with the twist (``p0`` from ``p3`` and ``n0`` from ``n3``), which gives the odd number of inversions that four differential stages need. The phases ``p0``, ``p1``, ``p2``, ``p3``, ``n0``, ``n1``, ``n2`` and ``n3`` then lag one another by 45 degrees, and the top level numbers ``clk_out0`` to ``clk_out7`` in that order.

A diode-connected NMOS (``xdiode``) takes the DAC current on ``iosc`` and biases the eight tails, each of which carries 0.154 of ``iosc``. The injection switch ``xswitch0`` is an NMOS across ``p0`` and ``n0`` with its gate on ``inj``. While ``inj`` is high it shorts the two nodes of stage 0 and pulls its crossing onto the pulse. Stages 1 to 3 carry the same device with its gate on ``vss`` (``xdummy1`` to ``xdummy3``).

In the top level (``ring_core``) every ring node carries the same load: one switch or its dummy, one input of a sampler clocked by ``sclk``, the ``inp`` of one outbuf and the ``inn`` of another, and a 5 fF wire estimate scaled by ``wire_scale``. The models configuration still simulates the ring's schematic (see Layout below). The samplers on stages 0 and 2 (``xearly``, ``xcrossing``) drive the logic. Stages 1 and 3 carry the same sampler cell (``xspare1``, ``xspare3``) with its output left open, because a sampler input loads a node differently while it resets and while it evaluates, and only the same cell on the same clock follows both states.

At power-up every node starts at 0 V while ``vreg`` rises, so ``p`` and ``n`` are equal in every stage. The common-mode loop of four inverting stages is bistable and can hold a state in which alternate stages sit high and low with only the latches opposing it. The ``ring_start`` bench covers this case. With the sizes below the ring leaves the symmetric state and oscillates at both currents tried, so no start-up device is fitted.

Ports
-----

==========  =========  ===================================================================
Port        Direction  Description
==========  =========  ===================================================================
vreg        supply     ring rail, 0.62 to 1.06 V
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

The ``ring`` bench (``benches/ring.py``) runs the top level's ``ring_core``, which holds the ring with every load that it has in the loop: the injection pulse generator and switch, the four samplers, the eight outbufs, the divider and its input dummies. Each ``clk_out`` pin carries 50 fF. The reference is held low, ``inj_en`` is low and the ratio is 8. ``vreg`` is an ideal source at the value that the bandgap and regulator give at their operating point in the same sample, loaded by the ring's own mean current. ``iosc`` is fed from an ideal current, and a secant on log current against log frequency sets it until ``clk_out0`` runs within 0.5% of 400 MHz, where 2 MHz moves a 15 ps spacing error by less than 0.1 ps. The same bench judges phase_spacing_drawn in the configuration of the drawn ring (``signoff/ring.toml``), which lists the ring alone. There the bench takes the schematics of the other blocks of ``ring_core`` and of the bias and regulator from ``analog/``, so the extracted ring sees the same loads as in the models configuration. The spacing error is taken on the last of these transients.

The rising edges of ``clk_out0`` to ``clk_out7`` at vdd/2 are compared with a grid of period/8 steps starting at each ``clk_out0`` edge. Each output's deviation is averaged over four whole cycles, the mean over the eight outputs is removed, and ``spacing_err_ps`` is the largest remaining magnitude. The bench also prints the rail, the current and the ring's vreg current. The row phase_spacing takes the mean plus three standard deviations over 30 mismatch samples at tt. A wider ring with a crossing-sensing buffer reached 19.2 ps on this bench at the earlier operating point but was not adopted (see the failure note on the wider ring).

The figures below were taken before the regulator of this release was in place, with the bench's rail function replaced, in a working copy only, by a fixed rail: 0.8009 V at tt, which the ``rail`` bench found for 400 MHz at 355.6 uA with the earlier loads, and 0.636 V at ff, 1.26 V and 125 C, the lowest rail of that table. All come from the schematic.

The runs were ``signoff sim -j 1 signoff/ring_multiplier.toml ring --corner tt --samples 0`` and the same with ``--corner ff_cold --at temp=125``.

===================  ==========  ===========  ==========  ===============
Point                Rail        ``iosc``     Frequency   Largest error
===================  ==========  ===========  ==========  ===============
tt, 1.20 V, 27 C     0.8009 V    330.88 uA    399.90 MHz  0.21 ps
ff, 1.26 V, 125 C    0.636 V     315.46 uA    399.86 MHz  0.11 ps
===================  ==========  ===========  ==========  ===============

The deviation of each output's rising edge from the grid in the same two runs is as follows, in ps.

==========  ==========  ==========
Output      tt          ff, 125 C
==========  ==========  ==========
clk_out0    -0.21       -0.11
clk_out1    0.01        0.06
clk_out2    0.10        -0.03
clk_out3    0.11        0.02
clk_out4    0.03        0.03
clk_out5    -0.01       0.04
clk_out6    -0.02       -0.03
clk_out7    -0.02       0.02
==========  ==========  ==========

With PMOS gates tied to vdd in place of the samplers on stages 1 and 3, the same tt run gave +6.5 to +6.8 ps on the even outputs and -6.6 to -6.8 ps on the odd ones at 353.55 uA. The bench holds ``ref`` low, so the samplers stay in reset, and in reset a sampler input loads its node less than the stand-in gate did. The ring is therefore faster on the same current. On the 0.8009 V rail, 400 MHz needs 330.9 uA instead of 353.6 uA, and the ``rail`` bench at tt (``signoff sim -j 1 signoff/ring_multiplier.toml rail --corner tt``, schematic) puts the 400 MHz rail for 355.6 uA at 0.7937 V (0.32%/mV) instead of 0.8009 V. The rail table must be made again on this netlist.

The 30 mismatch samples of the row phase_spacing were first run on the same netlist and fixed rail with ``signoff sim -j 3 signoff/ring_multiplier.toml ring --corner tt --samples 30``. The spacing error ranged from 8.72 to 45.21 ps, with a mean of 19.06 ps and a standard deviation of 8.50 ps, so phase_spacing read 44.55 ps against its limit of 15 ps. Each output's own deviation had a standard deviation of 9.9 to 14.6 ps over the samples, and the current for 400 MHz ranged from 318.7 to 355.0 uA.

On the schematic ring, with the regulator of the release before, the bench takes the rail of each sample from its own bandgap and regulator (``signoff sim -j 2 signoff/ring_multiplier.toml ring --corner tt --samples 30``). The rail then spread from 0.727 to 0.858 V, and three samples gave no figure: two where the regulator's ready stayed low (0.755 and 0.790 V) and one where 400 MHz needed more than the DAC's full scale (0.727 V). The 27 others gave 7.91 to 40.22 ps, a mean of 17.90 ps and a standard deviation of 8.16 ps, 42.37 ps at mean plus 3 sigma (failure note on the regulator's rail spread).

On the extracted ring, with the regulator fitted to it and without the wire estimates (netlists of 558ca68, ``signoff sim -j 2 signoff/ring_multiplier.toml ring --corner tt --samples 30`` there), 27 of the 30 samples gave 9.49 to 52.27 ps, a mean of 22.69 ps and a standard deviation of 9.81 ps, 52.1 ps at mean plus 3 sigma. Two samples had the regulator's ready low (rail 0.704 and 0.735 V), and one left the DAC's range. In the drawn ring's own configuration the bench holds no bias or regulator and runs the extracted ring from the regulator bench's rail at tt, on ``ring_core`` with its 5 fF wire estimates. With this release's regulator (0.8016 V, ``signoff sim -j 3 signoff/ring.toml ring --corner tt --samples 30``) all 30 samples gave a figure, from 7.35 to 41.51 ps with a standard deviation of 8.15 ps, 44.73 ps at mean plus 3 sigma against 15 ps (row phase_spacing_drawn). On the netlists of 558ca68 (0.7446 V, no estimates) the same row read 52.58 ps.

The ``ring_start`` bench ramps ``vreg`` from 0 to 0.62 V, the lowest rail of the table, in 1 us with every ring node at 0 V and 1 mV on ``p0``, and counts out0 cycles in the following 1 us, with time steps of at most 100 ps. ``iosc`` is 0.427 mA, the DAC current at code 2048, where the search starts, and a second run uses 0.10 mA. Each node carries a 10 fF stand-in for the sampler input and two outbufs and its 5 fF wire estimate. The runs were made with ``signoff sim -j 1 signoff/ring_multiplier.toml ring_start --corner CORNER``, on the extracted ring with a 0.59 V ramp and no wire estimate (netlists of 558ca68), and on the schematic with the 0.62 V ramp (this release gave 149, 128 and 195 cycles, as the release before), the last at ff_cold's process, supply and passives with ``--at temp=125``.

==================  ======================  ==========================  ======================  ==========================
Corner              ``cycles``, extracted   ``cycles_low``, extracted   ``cycles``, schematic   ``cycles_low``, schematic
==================  ======================  ==========================  ======================  ==========================
tt                  137                     99                          149                     94
ss_hot              120                     88                          128                     86
ff_cold             181                     124                         195                     107
ff, 1.26 V, 125 C                                                       300                     177
==================  ======================  ==========================  ======================  ==========================

Mismatch by device group
------------------------

``make ring-mismatch`` (``benches/ring_mismatch.py``) splits the spread of the row phase_spacing among the devices of ``ring_core``. It runs the ring bench's deck at tt (1.20 V, 27 C) on a fixed 0.8016 V rail with 334.6 uA into ``iosc``, 50 fF on each ``clk_out``, ``ref`` held low and ``inj_en`` low. There is no search for 400 MHz, because each sample's spacing is taken on its own period. The kit's MOS mismatch section (``mos_tt_mismatch``) is loaded for the whole deck, and the kit scales every draw of a device by its ``mm_ok`` parameter. The target therefore writes copies of the netlists of ``analog/`` into ``build/ring_mismatch`` with ``mm_ok`` on every kit MOS device set from its group's parameter, or to 0 for devices outside the groups, and switches on one group a run. The netlists of ``analog/`` are left as they are.

==========  =======  ================================================================================================
Group       Devices  Instances
==========  =======  ================================================================================================
ring        41       the ring's tails, main and latch inverters and the tail diode
outbuf      12 x 8   every device of the eight outbufs
sampler     17 x 4   every device of the two samplers and the two sampler dummies
switch      4        ``xswitch0`` and ``xdummy1`` to ``xdummy3``
dummy       16       the divider's clock input inverter and the seven dummy inverters on ``clk_out1`` to ``clk_out7``
==========  =======  ================================================================================================

The rest of the divider and the injection pulse generator stay nominal in every run, because with ``ref`` low the pulse generator is static and the divider's counter sits behind its clock inverter. Each group is run with seeds 1 to 12, then all five groups together with the same seeds, and once with no mismatch. A device's draw depends on which devices are switched on, so the run with every group does not repeat the draws of the single-group runs. The edge sigma is the standard deviation of one output's deviation over the 12 samples, pooled over the eight outputs as the root of the mean variance. The worst phase is the ring bench's ``spacing_err_ps`` of each sample, and its mean plus three sample standard deviations is the statistic of phase_spacing.

The table comes from one run of ``make ring-mismatch`` (schematic, tt). Its 73 ngspice runs took 8 to 12 s each and 5.8 minutes in all on two processes.

==========  ==============  ===================  ====================  ===================  ===============
Group       Edge sigma      Worst, mean          Worst, sigma          Worst, mean + 3σ     Frequency
==========  ==============  ===================  ====================  ===================  ===============
ring        10.23 ps        16.48 ps             5.92 ps               34.24 ps             392.9-408.5 MHz
outbuf      5.01 ps         8.91 ps              2.91 ps               17.65 ps             401.6-403.0 MHz
sampler     0.08 ps         0.21 ps              0.05 ps               0.36 ps              402.3-402.5 MHz
switch      0.02 ps         0.18 ps              0.02 ps               0.24 ps              402.3-402.4 MHz
dummy       0.05 ps         0.18 ps              0.04 ps               0.29 ps              402.35 MHz
all five    11.73 ps        19.75 ps             8.30 ps               44.65 ps             392.7-408.7 MHz
==========  ==============  ===================  ====================  ===================  ===============

With no mismatch the same deck runs at 402.35 MHz with a worst edge of 0.18 ps, so the sampler, switch and dummy groups add nothing that this run can tell from the systematic error. The ring's own devices carry 81% of the variance and the outbufs 19%, and the root of the summed group variances (11.39 ps) is close to the 11.73 ps of all five together. The 44.65 ps agrees with the 44.55 ps that the 30 samples of the ring bench gave on the fixed 0.8009 V rail above. The design review found 9.62 ps for the ring and 5.07 ps for the outbufs at this operating point with 12 seeds a group (row R24), in line with this run.

In this run the worst phase at mean plus 3 sigma is 3.81 times the edge sigma, so 15 ps needs about 3.94 ps of edge sigma, 2.98 times less than the 11.73 ps of the shipped ring core. The outbufs alone give 17.65 ps, so the row cannot be met by resizing the ring alone, and both groups must fall, by about three times if they fall alike. The kit draws a 2 nm sigma of L and a 4 nm sigma of W on every device whatever its area, so the devices that set the edges must get longer first (failure note on mismatch by device group).

Limitations
-----------

The ring bench has been run at tt and at ff, 1.26 V and 125 C on the schematic, and at tt on the extracted ring. ``ring_start`` has been run at the four points above on the schematic and at tt, ss_hot and ff_cold on the extracted ring. The sizing figures above come from the earlier operating point (0.40 mA on a 0.90 V rail) and the earlier stand-in loads.

The frequency bends over above about 0.35 mA, because the unstarved rising edge takes a growing share of the period, and this is why the rail moves the ring at the operating point. With the rail held at the table's value, code 4095 at 682 uA gave only 464.7 MHz at ss and 125 C, so the DAC's unit current was raised by a quarter (DAC page).

The phase spacing misses its limit under mismatch by about three times. The 44.55 ps is close to the 43.8 ps that the design review recorded on the stand-in loads at the earlier operating point (row R18). Equal loads removed the systematic alternation but not the spread, which the design review traced to the ring's single-ended edges and the level shifters that trip on them (row R12). The crossing detectors tried in place of the level shifter spread more than it does (see the output buffer documentation).

The two extra samplers add their clock load to ``sclk``, which moved its falling edge about 10.6 ps later at tt. The weak buffer of the sampler clock in ``injpulse`` was widened for it (injection pulse generator page).

Layout
------

The layout is drawn by ``layout/ring.py``, a KLayout script that places the kit's device PCells and draws the wiring, and ``make layout`` writes it to ``build/gds/ring.gds`` with the top cell ``ring``. The block is 31.02 um wide and 30.45 um high (944.6 um²).

.. image:: ring_layout.png

From the bottom up, the block holds a vss rail, two rows of tail and diode devices with ``iosc`` on Metal3 in the gap between them, a second vss rail with ``inj`` on Metal3 above it, the NMOS row with the switches, the PMOS row and the ``vreg`` rail. Both vss rails lie over ptap1 strips and are joined in metal through the end dummies, and the ``vreg`` rail lies over a 1 um ntap1 strip in the NWell of the PMOS row. The node tracks run over the two device rows, and the block has no routing channel.

Stages
~~~~~~

The four stages are one cell placed at a 6.16 um pitch, which the tail rows set. The stages are folded: from the left the cells hold stages 0, 3, 1 and 2, so that stages 0 and 1 and stages 2 and 3 are neighbours, and the links from stage 1 to stage 2 and from stage 3 back to stage 0 pass over one stage. In each stage the right half is the mirror image of the left half, and the switch cell sits between them at the same place in every stage. Stages 0 and 2 drive ``p`` from their left half and stages 1 and 3 from their right half, which gives both wires of a link the same distance from drain to driven gate, except in the twisted link.

In each half the main and latch PMOS devices sit straight above their NMOS partners, with 0.9 um between the diffusions. Each gate pair is one poly column, contacted between the rows on its source side, and the main and latch drains of both rows meet in a Metal1 drain column between the two gate columns. Each side of the switch joins the latch gate contact beside it, which belongs to the same node. The switch gate goes to ``inj`` in stage 0 and to the middle vss rail in stages 1 to 3.

Node routing
~~~~~~~~~~~~

Each node has one track of 16.15 um, the longest span of a node's connections plus the via margins. The tracks lie on eight rows at a 0.7 um pitch: three over the NMOS row, one over the gate contacts and four over the PMOS row. Metal3 and Metal4 alternate from row to row, so that tracks on the same metal are at least 1.4 um apart, and no shield runs beside a node track. The drain column of a node is tapped straight up to its track. The main gates that the node drives in the next stage and the latch gates of the other half of its own stage are reached by Metal2 stubs from the gate contacts, and every stub is 2.95 um long whichever row it meets. Stubs run up to the rows over the PMOS row and down to the others.

The rows take the nodes in steps of three along the ring's phase order (p0, n1, p2, n3, n0, p1, n2, p3, each node driving the next):

==========  ======  =======  ======
Row         Node    Metal    y (um)
==========  ======  =======  ======
1 (lowest)  n0      Metal3   22.55
2           p3      Metal4   23.25
3           p2      Metal3   23.95
4           p1      Metal4   24.65
5           p0      Metal3   25.35
6           n3      Metal4   26.05
7           n2      Metal3   26.75
8           n1      Metal4   27.45
==========  ======  =======  ======

Neighbouring rows thus hold nodes three phases apart, and tracks on the same metal 1.4 um apart hold nodes two phases apart. The two nodes of a stage are four rows (2.8 um) apart on the same metal, and the coupling between them, which counts twice, is 0.65 to 0.80 fF. Each track starts centred on its connections, and five of them (p1, p3, n1, n2 and n3) are moved along their rows by 0.4 to 4 um within their free length. This brought the extracted totals of the eight nodes within 2% of each other, against 2.35% with every track centred.

Tails
~~~~~

Each stage's two tails and its two diode fingers form a common-centroid quad: the lower row is the upper row turned by 180 degrees, so the tails sit on one diagonal and the diode fingers on the other. The diode is drawn as eight single fingers of w=7u l=2u, which LVS merges into the schematic's four units of w=14u. Every row end carries a dummy of the size that the outer device has as its neighbour inside the row, with its gate, drain and source on vss. The tail drains rise on Metal2 to a Metal1 strap under the sources of their half.

Ports
~~~~~

Ports are labelled on their metal in the top cell.

==========  =======  ==================================================================
Port        Metal    Place
==========  =======  ==================================================================
vss         Metal1   bottom rail, joined to the middle rail
vreg        Metal1   top rail
iosc        Metal3   line in the gap between the tail rows
inj         Metal3   line over the middle rail from the left edge to the stage 0 switch
p0, p2      Metal3   node tracks
n0, n2      Metal3   node tracks
p1, p3      Metal4   node tracks
n1, n3      Metal4   node tracks
==========  =======  ==================================================================

Checks
~~~~~~

The checks were run with ``signoff run signoff/ring.toml --only drc,lvs,pex``. DRC found no violation in the kit's KLayout deck (density and antenna rules were not run), LVS matched 45 devices and 12 ports, and the extraction held 93.4 fF of wiring in all. The fault ``ring_dummy_left_out`` leaves the dummy switch of stage 2 out of the layout. DRC passes on that copy, and LVS catches it (``signoff run signoff/ring.toml --only lvs,faults``).

The wiring capacitance of each node below comes from the extracted layout, written by ``signoff extract signoff/ring.toml ring`` (capacitance only, no wire resistance). The total is the sum of every capacitor on the node, coupling to other nodes included, and the last column is the coupling to the other node of the same stage.

==========  ========  ========  ========  ==============
Node        Total     To vss    To vreg   To other half
==========  ========  ========  ========  ==============
p0          5.02 fF   0.57 fF   1.31 fF   0.65 fF
p1          5.02 fF   1.06 fF   0.97 fF   0.76 fF
p2          5.11 fF   0.68 fF   0.87 fF   0.70 fF
p3          5.01 fF   1.05 fF   0.84 fF   0.80 fF
n0          5.04 fF   0.95 fF   0.81 fF   0.65 fF
n1          5.05 fF   0.74 fF   1.43 fF   0.76 fF
n2          5.07 fF   0.71 fF   1.48 fF   0.70 fF
n3          5.11 fF   0.52 fF   1.28 fF   0.80 fF
==========  ========  ========  ========  ==============

The eight totals lie within 0.10 fF (2.0%) of each other, from 5.01 fF on ``p3`` to 5.11 fF on ``p2`` and ``n3``. Nodes on the rows over the PMOS row couple more to ``vreg``, and those on the lower rows more to vss and to the tails (0.8 to 1.0 fF against 0.6 fF). Each node couples 0.16 to 0.29 fF to each of the two nodes next to it in the phase order. How a total divides among vss, ``vreg`` and the other nodes differs more from node to node than the totals do. With each coupling weighted by the voltage across it for phases 45 degrees apart (twice for the other half of the stage, 1.7 times for the node that drives it and the node that it drives), the same extraction gives loads within 5.1% of each other. At 5 fF the wiring matches the 5 fF wire estimate that ``ring_core`` carried before the ring was drawn.

The extracted ring runs faster than the schematic on the same current and rail, by a factor of 1.20 to 1.22 at the code nearest 400 MHz (``extracted_ratio`` of the tuning bench: 1.202, 1.217 and 1.204 at tt, ss_hot and ff_cold), because its devices are simulated with the kit's post-layout setting, which drops the gate overlap and fringe allowance of the schematic's devices, while its wiring only replaces the 5 fF estimate. A regulator fitted again to the extracted ring's rail table was tried (regulator page), and the drawn ring in the loop then missed rows that the schematic meets, so the models configuration keeps the schematic ring and the first regulator in this release.

With no mismatch the drawn ring bench (``signoff sim -j 1 signoff/ring.toml ring --corner tt --samples 0``, extracted layout) gives edge deviations of -1.81, -1.92, +2.20, -1.52, -0.08, +0.11, +3.16 and -0.15 ps at 399.6 MHz, so the layout adds 3.2 ps of systematic spacing error against 0.21 ps on the schematic. The totals of the eight nodes agree within 2%, but the coupling between pairs of nodes does not repeat with the phase order (each node couples 0.01 to 0.52 fF to the nodes one, two and three phases away, and 0.81 to 1.48 fF to ``vreg``), and a coupling counts according to the phase difference across it. Making the couplings repeat with the phase order, not only the totals, is the next step for the drawing.

The tail nodes carry 3.93 to 4.14 fF of wiring each, most of it in the Metal2 risers from the tail rows.
