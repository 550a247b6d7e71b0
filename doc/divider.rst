Feedback divider (divider)
==========================

Design
------

The divider is a loadable 4-bit down-counter built from true single-phase clock (TSPC) flops in the style of Yuan and Svensson, "High-Speed CMOS Circuit Technique" (IEEE Journal of Solid-State Circuits, 1989). It divides the ring's output phase out[0] by N = 5 to 9, taken from ``ratio3..ratio0``, and gives one rising edge on ``div`` every N clock cycles. The logic counts these edges during the code search and checks one edge per reference cycle in lock.

An input inverter buffers ``clk`` into ``clk_n``, so that the pin presents about 5 fF like the other outbuf loads. Every flop therefore samples on the falling edge of ``clk``. Each counter flop is a three-stage TSPC flop whose input stage is a complex CMOS gate, so the next-state logic costs no separate gate. The flop stores the complement of its bit (``q0_n`` to ``q3_n``), and four inverters give the true bits.

The counter counts down from N to 1. A fifth flop (``decode``) recognises state 2 and raises ``last`` during state 1, and in that cycle the counter loads N. Because state 1 decrements to 0, the load needs no multiplexer: each bit takes the OR of its decrement term and ``last`` AND its ratio bit. The next-state functions use states 10 to 15 as don't-cares, and every such state returns to the count within two cycles. ``div`` is ``last`` buffered by an inverter from the flop output, so it is registered and free of glitches.

================  =============================================
Bit               Next value
================  =============================================
q0                q0_n | last & ratio0
q1                q1 & q0 | q1_n & q0_n | last & ratio1
q2                q2 & (q1 | q0) | q3 & q0_n | last & ratio2
q3                q3 & q0 | last & ratio3
last              q2_n & q1 & q0_n (state 2)
================  =============================================

Load
----

``load`` comes from the reference domain and is asynchronous to ``clk``. It passes through two retiming flops clocked by ``clk_n``. The first (``sync``) samples on the rising edge of ``clk_n``. The second (``retime``) is a negative-edge TSPC flop that samples half a cycle later, so ``clear`` only changes while the counter's second stages are precharging and is steady while they evaluate. Two inverters drive ``clear`` from the dynamic output of the second flop.

While ``clear`` is high, an NMOS in the second stage of each counter flop and of ``decode`` forces the state to 0 and ``last`` to 0, so ``div`` stays low. State 0 then runs 0, 3, 2, 1, so the count restarts with a fixed latency and a full first period.

Let edge 0 be the first falling edge of ``clk`` at which the first retiming flop sees ``load`` low. ``div`` rises after falling edge 3, which is three clock periods after edge 0 plus a clock-to-output delay of about 0.2 ns at tt. It then rises every N periods. When the release of ``load`` lies clear of an edge, four falling edges of ``clk`` lie between the release and the first ``div`` edge. A release within the sampling aperture of edge 0 is taken at edge 0 or at edge 1, which is the only uncertainty. ``load`` must stay high for at least two clock periods.

Ports
-----

=============  =========  ======================================================================
Port           Direction  Description
=============  =========  ======================================================================
vdd            supply     1.2 V (1.14 to 1.26 V)
vss            supply     0 V
clk            input      out[0] of an outbuf, vdd swing, about 5 fF
ratio3..0      input      N, 5 to 9, vdd logic, static while counting
load           input      active high, asynchronous, restarts the count on release
div            output     one rising edge every N clk cycles, high for one cycle, vdd logic
=============  =========  ======================================================================

Sizing
------

The sizes come from hand calculation at a 1 GHz target, with the counter evaluated in half a period.

* The input stages have a clock PMOS at ``x`` and a pull-up network that may be up to four devices deep (bit 2). Their PMOS are 1.5 to 2 um, so ``x`` rises well within the low half of ``clk_n``. Series NMOS pairs are 0.7 um.
* The second stages discharge through two 1 um NMOS, and the precharge PMOS is 0.5 um. A fast discharge keeps the output dip that every TSPC flop shows at the clock edge short.
* The output stages have a 1.5 um PMOS against two 1 um NMOS in series. The clocked NMOS sits next to the output, so that the node between the two NMOS cannot share its charge with a high output while ``clk_n`` is low.
* The input inverter (3 um over 1.5 um) drives about 30 fF of flop clock gates and wire.
* Estimated wire loads are placed on ``clk_n`` (4 fF), ``clear`` and ``last`` (2 fF each), ``div`` (2 fF), and ``q0_n``, ``q1`` and ``q3`` (1 fF each), all scaled by ``wire_scale``.

The cell contains 122 devices: 2 in the clock input, 22 in the load retiming, 80 in the counter with its inverters, 16 in the decode flop with its buffer, and 2 in the output.

Results
-------

The testbench ``divider`` holds two circuits, selected by the parameter ``tuning``. The control section runs the first, then drops it with ``alterparam`` and ``reset``, so that the divider runs do not carry the whole ring multiplier.

The first circuit is the ring multiplier's own netlist at code 4095 with its bandgap, regulator and idac, so the ring runs from its regulated rail on the DAC's full-scale current. All 69 code lines are at 0 V through 1 kOhm, the trim is at its typical setting, N is 8 and ``load`` is held low. The reference runs through 200 Ohm and clocks the samplers, injection is off, and each of the eight outputs drives 50 fF. All eight ring nodes start at one instant of the oscillation. f4095 is taken from the rising crossings of ``p0`` over ``n0`` in the reference cycle from 42 ns to 62 ns, after the rail has recovered from the ring's start, the window the tuning bench used before its free runs moved to the cycle from 22 ns. The operating point holds all eight ring nodes and the four sampler latches (``early``, ``crossing`` and the two on stages 1 and 3) and may use gmin and source stepping within bounded iterations, with ngspice's unbounded transient operating point turned off; with the two latches on stages 1 and 3 left free it found no point at tt and fell into that transient operating point for over 30 minutes in a sign-off run (failure note on the divider's free latches). The mean of ``vreg`` over the same window is kept as ``rail``.

The second circuit drives an outbuf with complementary phases from 0 V to ``rail``, made by kit inverters on a ``rail`` supply from pulse sources through 1 kOhm. The deck keeps ``.option rshunt=1e9`` for the top level's operating point, which puts 1 GOhm on every node of the divider runs as well. The outbuf drives the divider's ``clk`` and 45 fF, and ``div`` drives a kit inverter and 3 fF of wire. For N = 5 and N = 9 the clock starts at 1.2 times f4095. It rises in steps of 25% until ``div`` misses its period, or falls in steps of 20% until it passes, and three halvings then narrow the gap between the highest pass and the lowest failure. A frequency passes when exactly four ``div`` edges follow the release of ``load`` and every interval is N periods within a quarter period. The lower result of the two ratios is fmax. At N = 8 and f4095, the release of ``load`` is then swept over one period in eight steps, starting on a sampling edge. A run counts as a load error when the first ``div`` edge comes at the wrong time or the first interval is not eight periods.

The speed margin is 100 x (fmax / f4095 - 1). The specification's divider_speed row asks for at least 20%.

=================  ========  ======  ======  =======  ==========  ==========================================
Figure             Unit      tt      ss_hot  ff_cold  ff, 125 C   Note
=================  ========  ======  ======  =======  ==========  ==========================================
f4095_mhz          MHz       653.3   569.2   721.7    1271.7      ring of the whole netlist at code 4095
vreg               V         0.906   0.933   0.853    1.042       mean over 42 to 62 ns, the divider's rail
fmax_mhz           MHz       1010.6  704.4   1395.5   1129.3      same at N = 5 and 9
speed_margin_pct   %         54.7    23.8    93.4     -11.2
load_errors        runs      0       0       0        8           of 8, each with four sampling edges to div
=================  ========  ======  ======  =======  ==========  ==========================================

The figures are schematic results of ``signoff sim signoff/ring_multiplier.toml divider`` at ``--corner tt``, ``ss_hot`` and ``ff_cold``, and at ``--corner ff_cold --at temp=125`` for the last column. The bench takes 2.5 to 4 minutes a corner. The search resolves fmax to about 3%, because three halvings leave an eighth of a 25% step. Driven by a kit inverter chain with full swing, the divider alone gave the right period at 3.0 GHz and stopped at 3.6 GHz (N = 9, tt), so fmax is set by the outbuf in the out[0] path.

At ff and 125 C the regulator lets vreg rise to 1.042 V, the ring runs at 1271.7 MHz at code 4095, and the out[0] path stops at 1129.3 MHz. The divider_speed row is therefore missed at that crossing, and the load release sweep, which runs at f4095, gives no div edge in any of its runs. CI's three corners do not include this case (``doc/failures/divider-fast-hot-rail.md``).

Limitations
-----------

* Every flop holds its state on dynamic nodes for half a clock period. At tt the divider gave the right period at 20 MHz (N = 9), but leakage at 125 C has not been checked at low clock rates. A slow trial of the code search, or a stopped ring, may therefore leave a wrong state, and the divider must be reloaded after the clock has stopped.
* The cell has no reset, so it relies on ``load`` after power-up. Without it, states 10 to 15 still return to the count within two cycles.
* Ratio values outside 5 to 9 are not supported. The register block refuses them.
* The outbuf and the phase inverters of the divider runs sit on an ideal source at the top level's mean ``vreg``, so ripple on the rail is not part of the speed search.
