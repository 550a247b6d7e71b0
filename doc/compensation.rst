Temperature and supply drift
============================

Benches
-------

The ring's frequency at a fixed DAC code is judged over temperature by the
``tempco`` bench and over supply by the ``supply`` bench. Both are Python
command benches (``benches/tempco.py`` and ``benches/supply.py``) that signoff
runs with every block in their cell list. Every run is the whole top-level
netlist of ``benches/toplevel.py``: the real bandgap, regulator and DAC, the
ring with its samplers, output buffers, divider and loads, the reference
running, injection off, the NTAT trim strapped to 1000 and the ratio to 8.

A run holds one code and measures the free-running frequency of ``p0 - n0``
over the first whole reference cycle after 40 ns, once the rail has recovered
from the ring's start. ``vreg`` is averaged over the same cycle and printed
beside every frequency, so that a drift can be told apart from a rail that has
left regulation.

A moved temperature or supply is a copy of the corner's header with its
``.temp`` or ``.param vdd`` line replaced. The process, the passives and the
wire scale stay those of the corner. The code nearest 400 MHz is found by a
secant in log-log coordinates from code 1500 and is accepted within 0.5% of
400 MHz, which takes two to four runs.

==========  ======================================  ======================================
Corner      tempco                                  supply
==========  ======================================  ======================================
tt          search at 27 C, then -40 and 125 C,     search at 1.20 V, then 1.14 and
            all at 1.20 V                           1.26 V, all at 27 C
ss_hot      search at 27 C, then -40 and 125 C,     search at 1.20 V, then 1.14 and
            all at 1.14 V                           1.26 V, all at 125 C
ff_cold     search at 27 C, then -40 and 125 C,     search at 1.20 V, then 1.14 and
            all at 1.26 V                           1.26 V, all at -40 C
==========  ======================================  ======================================

``tempco.drift_pct`` is the largest departure of the -40 C and 125 C
frequencies from the 27 C frequency, in percent of the latter.
``supply.drift_pct`` is the highest less the lowest of the three frequencies,
in percent of the 1.20 V frequency. Both come from ``benches/measure.py`` and
are tested in ``tests/test_measure.py``.

Operating points
----------------

The whole deck does not always reach an operating point from scratch once the
temperature or supply is moved. Each bench therefore first solves the corner's
own point, as signoff wrote its header, and reaches every other condition in
steps of at most 25 K and 30 mV. Each step starts from the node voltages of
the step before it, given as ``.nodeset``. The ring nodes and both latches keep
their ``.ic`` preset, and the DAC lines and cells are left out because they
follow the code. Every run has itl1 = 200 and itl2 = 100, and ngspice's
transient operating point is turned off, so a point that does not converge
stops the bench within minutes with the run's name. Each step takes about 5 s.

Results
-------

The figures below come from the schematic netlists, each from one run of
``signoff sim signoff/ring_multiplier.toml BENCH --corner CORNER`` on the
design with the threshold-referenced DAC current. The specification allows a drift of 4% over temperature and 1%
over supply.

===========  ==========  ==========  ==========  ========================================
Figure       tt          ss_hot      ff_cold     Run
===========  ==========  ==========  ==========  ========================================
code         1344        1655        1093        tempco, search at 27 C
f at -40 C   385.73 MHz  394.58 MHz  375.70 MHz  tempco
f at 27 C    400.29 MHz  400.23 MHz  400.47 MHz  tempco
f at 125 C   397.16 MHz  385.08 MHz  384.13 MHz  tempco
vreg -40 C   0.9184 V    0.9852 V    0.8581 V    tempco
vreg 27 C    0.8872 V    0.9563 V    0.8267 V    tempco
vreg 125 C   0.8361 V    0.9014 V    0.7886 V    tempco
drift        3.64%       3.79%       6.19%       ``tempco.drift_pct``
code         1344        1758        1162        supply, search at 1.20 V
f at 1.14 V  399.57 MHz  397.05 MHz  399.11 MHz  supply
f at 1.20 V  400.29 MHz  399.23 MHz  400.29 MHz  supply
f at 1.26 V  401.21 MHz  400.86 MHz  401.22 MHz  supply
vreg 1.14 V  0.8882 V    0.9016 V    0.8674 V    supply
vreg 1.20 V  0.8872 V    0.9037 V    0.8612 V    supply
vreg 1.26 V  0.8868 V    0.9053 V    0.8590 V    supply
spread       0.41%       0.95%       0.53%       ``supply.drift_pct``
===========  ==========  ==========  ==========  ========================================

A bench takes between 5 and 9 minutes a corner on one thread.

At a fixed current the ring speeds up strongly with temperature. With the
zero-TC DAC current of the first design, the tempco bench gave 34.56% at tt,
21.53% at ss_hot and 23.03% at ff_cold. At tt and code 1490 (400.03 MHz at
27 C, from an earlier tempco run) a copy of the deck with a 0 V source in the
DAC output, run outside the bench, gave a DAC current of 248.9, 249.6 and
252.4 uA at -40, 27 and 125 C. With ``vreg`` held by an ideal source at its
27 C value (0.9088 V) the ring still ran at 328.4 MHz at -40 C and 541.8 MHz
at 125 C. The rail that the regulator sets moves the ring by a few percent at
most, so it cannot cancel a drift of this size.

The DAC's reference current is therefore threshold-referenced, as described
in the bias generator page, and falls from 12.9 to 8.1 uA between -40 and
125 C at tt. A
short deck of ``ring_core`` at a fixed rail and an ideal current, run outside
the project, gives the current for 400 MHz at each corner relative to its
27 C value:

=========  ==========  ==========  ==================================
Corner     -40 C       125 C       rail held at
=========  ==========  ==========  ==================================
tt         1.23        0.69        0.909 V, vdd 1.20 V
ss         1.16        0.72        1.059 V, vdd 1.14 V
ff         1.24        0.67        0.919 V, vdd 1.26 V
=========  ==========  ==========  ==================================

The ring needs a current that falls nearly exponentially with temperature,
whereas the gate voltage of a device near threshold falls nearly linearly and
bends down towards 125 C. At tt and ss_hot the fit stays inside 4%, with the
cold end short at tt and the hot end short at ss_hot. At ff_cold both ends
run about 4 to 6% slow, which leaves the row pending. A current that is less
curved, for example one mixed from Veb over a resistor and a smaller PTAT
part, would suit the ring better but has not been tried.

The supply row is met at all three corners, with ss_hot close to its limit.
The first design gave 0.51%, 2.76% and 2.72% at tt, ss_hot and ff_cold, when
the rail of the earlier regulator moved by 19 to 21 mV over the supply range.
The rail now moves by 1 to 8 mV. The DAC current itself moves by 1.1% over
the supply range at tt in the ``bandgap`` bench, which is more than the DAC's
0.3% share of the budget, and the ring's response to its rail partly offsets
it.

Limitations
-----------

Only the three corners above have been run. Mismatch, trim settings other than
1000, and the crossings that neither bench reaches (for example ss at 1.26 V
and -40 C, or ff at 1.14 V and 125 C) have not been run. The benches print the
rail at every point but do not judge it, so a rail in dropout shows only
through the frequency.
