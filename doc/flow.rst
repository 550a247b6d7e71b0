Logic layout flow (flow)
========================

Design
------

The control logic of the logic page is taken from RTL to a routed block by
the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform
``ihp-sg13g2``). ``flow/run.sh`` calls the flow's own Makefile with the design
configuration ``flow/config.mk`` and the constraints ``flow/constraints.sdc``,
keeps all of the flow's work in ``build/flow/``, and then times the routed
block at each Liberty corner in an OpenROAD session of its own. ``make flow``
runs it. Every step runs on at most two threads.

Synthesis reads the twelve files of the logic (every file in ``rtl/`` except
``loop_logic.sv``, which only wraps the tracker for the loop deck) through
Yosys' ``read_slang`` and flattens the top level ``ring_multiplier_logic``.
The netlist then goes through floorplan, placement, clock tree synthesis,
global routing with antenna repair, detailed routing with the router's
antenna check, filler insertion and extraction by OpenRCX. The flow's steps
have no random seed to set. Three runs of the flow, two by ``flow/run.sh``
and one by the bench, gave the same database hash at every step (the hash
column of the flow's own log).

================================= ========================= =====================================================
setting                           value                     reason
================================= ========================= =====================================================
SYNTH_HDL_FRONTEND                slang                     SystemVerilog through ``read_slang``
CORNERS                           slow fast                 repair at both Liberty corners, not at one
SETUP_SLACK_MARGIN,               0.1 ns                    kept in hand for the change from estimated to
HOLD_SLACK_MARGIN                                           extracted parasitics
CORE_UTILIZATION, PLACE_DENSITY   35%, 0.60
CTS_CLUSTER_SIZE                  8                         Liberty's fanout limit of 8 holds on clock nets
CTS_BUF_DISTANCE                  100 um                    the same limit at the tree's root
SKIP_CTS_REPAIR_TIMING            1                         the repair runs in POST_CTS_TCL instead
POST_CTS_TCL                      ``flow/post_cts.tcl``     constraints read again with propagated clocks, then
                                                            repair and detailed placement
MAKE_TRACKS                       ``flow/tracks.tcl``       pitches of 0.48 um (x) and 0.42 um (y) on Metal1 to
                                                            Metal5, the cell grid, which the platform's miss
FASTROUTE_TCL                     ``flow/fastroute.tcl``    layer adjustment 0.3, so detailed routing converges
FILL_CELLS                        fill_1, fill_2            fillers go in after routing, and the decap cells
                                                            carry Metal1 that the router never saw
ABC_CLOCK_PERIOD_IN_PS            9600                      the ``div`` period, the shortest of the three
================================= ========================= =====================================================

Constraints
-----------

The three clocks are asynchronous to each other and are declared as three
asynchronous clock groups, so no path between them is timed. Every crossing
goes through a two-flop synchroniser or a toggle handshake whose data stays
steady until the synchronised request is seen (logic page, clock domain
crossings). The 5% derate (``set_timing_derate -early 0.95 -late 1.05``) is
part of the constraints, so the flow's repair works against the same derate
as the final timing. Inputs are driven by ``sg13g2_buf_4`` and outputs carry
10 fF.

================================== ========================= =====================================================
clock or ports                     constraint                reason
================================== ========================= =====================================================
``pclk``                           10 ns (100 MHz)           the APB rate of the datasheet, usual for an SoC's
                                                             peripheral bus
``ref_clk``                        20 ns (50 MHz)            the reference
``div``                            9.6 ns (104.2 MHz)        the ring at code 4095 at ff_cold (520.4 MHz on the
                                                             schematic, sign-off run of 98c83c6) divided by the
                                                             smallest N = 5, 104.1 MHz, period rounded down
APB inputs                         3.0 ns max, 0 min, pclk   30% for the bus master's flops and the interconnect
``prdata``, ``pready``,            3.0 ns max, 0 min, pclk   30% for the bridge's read mux and setup, which leaves
``pslverr``                                                  4 ns for the paths from the bus to the read data
``early``, ``crossing``            8.0 ns max, 0 min,        the samplers are clocked just after the rising
                                   ``ref_clk``               reference edge and hold their decision for the cycle
``en``, ``inj_en``, ``ratio``,     5.0 ns max, 0 min,        the analog blocks get the last quarter of the cycle,
``trim``, DAC lines, ``load``      ``ref_clk``               and ``load`` leaves on the falling edge and must arrive
                                                             within 5 ns of it
``locked``, ``lost_lock``,         5.0 ns max, 0 min,        status levels, which the SoC reads through its own
``cal_fail``                       ``ref_clk``               synchronisers
``presetn``                        false path                asynchronous, into the three reset synchronisers only
``bg_ready``, ``reg_ready``        false path                asynchronous levels into two-flop synchronisers
================================== ========================= =====================================================

Ports are timed against the clock edge at the pin, so the tree's latency
(about 0.4 ns at the slow corner) counts in favour of inputs and against
outputs. The false paths leave three inputs without an input delay and the
first flops of the two ready synchronisers unconstrained, which
``check_setup`` lists in every timing report.

Timing and bench
----------------

After the flow, ``flow/run.sh`` opens the routed database ``6_final.odb``
once for each corner, loads that corner's Liberty alone, reads the
constraints with propagated clocks and the SPEF that OpenRCX extracted from
the routed layout with the platform's rules, and writes
``build/flow/timing_slow.rpt`` and ``timing_fast.rpt``. The platform has one
set of extraction rules, so both corners see the same nominal wiring.

====== ====================================== ======= ===========
corner Liberty                                supply  temperature
====== ====================================== ======= ===========
slow   ``sg13g2_stdcell_slow_1p08V_125C.lib`` 1.08 V  125 C
fast   ``sg13g2_stdcell_fast_1p32V_m40C.lib`` 1.32 V  -40 C
====== ====================================== ======= ===========

``benches/flow.py`` is the sign-off bench ``flow``. It runs ``flow/run.sh``
afresh and prints the figures below. A failed flow step, a
missing report, or a report without the line that a figure needs makes it
exit non-zero without printing figures. The route violations are the last
count of the detailed router's log, checked against the entries of its DRC
report, and the antenna violations are the nets of the last antenna check
after detailed routing. ``tests/test_flow_reports.py`` tests the parsing on
report texts that it writes itself.

=========================== =========================================================
figure                      meaning
=========================== =========================================================
setup_slack_ns              worst setup slack over both corners (row flow_setup)
hold_slack_ns               worst hold slack over both corners (row flow_hold)
violations                  route violations plus antenna violations (row flow_violations)
setup_slack_CORNER_ns,      the same at each corner
hold_slack_CORNER_ns
route_violations            detailed routing DRC violations
antenna_violations          nets that break the antenna rule
electrical_violations       slew, capacitance and fanout violators over both corners
cells                       instances without fillers
area_um2, utilisation_pct   cell area and its share of the core
run_minutes                 the flow and both timing sessions
=========================== =========================================================

Results
-------

The figures below come from ``signoff sim -j 1 signoff/ring_multiplier.toml
flow --corner tt`` on the working tree of 1fc8706 with the files of this
page (``rtl/`` as committed), with other benches running beside it on the
same machine. They are timed on the routed layout with its OpenRCX
extraction. The bench took 7.5 minutes, of which detailed routing took 5.
Two earlier runs of ``flow/run.sh`` gave the same figures, and so did the sign-off run of ``.ci/run`` on a clean clone of 502f12e, where the flow took 6.8 minutes beside the other benches.

=========================== ========== ========== ====================================================
figure                      slow       fast       worst path
=========================== ========== ========== ====================================================
setup slack                 1.323 ns   2.919 ns   ``pwdata[9]`` to ``pslverr`` at slow (APB, pclk)
hold slack                  0.254 ns   0.096 ns   ``early`` to the lock detector's ``sign_seen`` at fast
slew, capacitance, fanout   0          0
=========================== ========== ========== ====================================================

======================== ==============================================================
figure                   value
======================== ==============================================================
route violations         0 (650, 230, 174 and 0 in the router's four iterations)
antenna violations       0
cells                    2397: 359 flops, 1573 logic cells and inverters, 126 clock
                         buffers and inverters, 339 buffers from the repair steps
cell area                40073 um2, 40% of the core
die                      353.1 x 353.1 um, core 317.8 x 313.7 um
======================== ==============================================================

The worst setup path is the APB slave's combinational decode from the write
data to ``pslverr`` (the RATIO value check), between the 3 ns budgets of the
bus. The worst hold path enters at ``early`` with no input delay and meets
0.27 ns of tree latency at the lock detector. The samplers change their
output only after ``sclk``, which follows the reference edge, so this margin
is pessimistic.

Not checked
-----------

* Layout versus schematic. The flow's own ``make lvs`` is not part of the
  run, because it fails as installed. On this build it stopped before any
  comparison for want of ``6_final.sdc``, which the report step that
  ``flow/run.sh`` asks for does not write. The models configuration of
  signoff judges no layout of the logic and reads only the bench's three
  figures.
* The GDS. ``flow/run.sh`` stops at the flow's report step, and no KLayout
  DRC of a streamed layout is run. The route violations are the router's own
  check.
* Paths between the clocks. The clock groups leave the handshakes' data paths
  without a bound, which rests on the data being held for at least two
  cycles of the receiving clock.
* Wiring corners. Both corners use the one nominal set of extraction rules.
* Equivalence of the netlist with the RTL. The logic bench simulates the RTL.
