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

The figures below come from the schematic netlists, from the tempco and
supply benches in one run of ``make test`` (the whole sign-off) on a clean
clone of this release's netlists. The specification allows a drift of
4% over temperature and 1% over supply.

===========  ==========  ==========  ==========  ========================================
Figure       tt          ss_hot      ff_cold     Run
===========  ==========  ==========  ==========  ========================================
code         1486        1888        1125        tempco, search at 27 C
f at -40 C   320.72 MHz  313.41 MHz  310.16 MHz  tempco
f at 27 C    399.07 MHz  399.33 MHz  401.35 MHz  tempco
f at 125 C   536.96 MHz  455.52 MHz  493.18 MHz  tempco
vreg -40 C   0.9714 V    1.1278 V    0.8670 V    tempco
vreg 27 C    0.9088 V    1.0590 V    0.9191 V    tempco
vreg 125 C   0.9043 V    0.9345 V    1.1242 V    tempco
drift        34.56%      21.52%      22.88%      ``tempco.drift_pct``
code         1486        1473        1391        supply, search at 1.20 V
f at 1.14 V  401.11 MHz  397.81 MHz  408.79 MHz  supply
f at 1.20 V  399.07 MHz  400.28 MHz  400.34 MHz  supply
f at 1.26 V  399.22 MHz  408.88 MHz  397.93 MHz  supply
vreg 1.14 V  0.9092 V    0.9352 V    0.8420 V    supply
vreg 1.20 V  0.9088 V    0.9388 V    0.8452 V    supply
vreg 1.26 V  0.9149 V    0.9542 V    0.8627 V    supply
spread       0.51%       2.77%       2.71%       ``supply.drift_pct``
===========  ==========  ==========  ==========  ========================================

A bench takes between 4.5 and 9 minutes a corner on one thread.

The temperature drift comes from the ring itself. At tt and code 1490 (400.03
MHz at 27 C, from an earlier tempco run) a copy of the deck with a 0 V source
in the DAC output, run outside the bench, gives a DAC current of 248.9, 249.6
and 252.4 uA at -40, 27 and 125 C. With ``vreg`` held by an ideal source at its
27 C value (0.9088 V) the ring still runs at 328.4 MHz at -40 C and 541.8 MHz
at 125 C, against 321.8 and 537.7 MHz on the regulator. The rail that the
regulator sets moves the ring by a few percent at most, so it cannot cancel a
drift of this size.

At ss and -40 C the rail sits at 1.128 V with 1.14 V in, which is the
regulator's dropout, and at ff and 125 C it sits at 1.124 V against 0.919 V at
27 C, which is the loss of regulation when hot and fast. The rail moves by 19
mV at ss_hot and 21 mV at ff_cold over 1.14 to 1.26 V. At ss_hot a copy
of the 1.26 V deck, with ``vreg`` held at its 1.14 V value (0.9352 V), runs
at 398.38 MHz against 397.79 MHz at 1.14 V, although the DAC current rises from
225.2 to 227.3 uA. Nearly all of the spread there (2.76% in that earlier run, with the DAC's earlier cascode bias) comes from the rail.
The split has not been run at ff_cold, where the frequency falls as the rail
rises.

Compensated DAC current
-----------------------

A DAC reference current set by an NMOS near threshold across rppd, which falls with temperature
as the ring speeds up, brought the drift to 3.64%, 3.79% and 6.19% at tt, ss_hot and ff_cold, and
with the redesigned regulator the supply spread to 0.41%, 0.95% and 0.53%, in these benches. The
transistor loop did not lock on those blocks, so they were set aside (see the failure note on the
set-aside regulator and DAC). The figures above are those of the committed blocks.

Limitations
-----------

Only the three corners above have been run. Mismatch, trim settings other than
1000, and the crossings that neither bench reaches (for example ss at 1.26 V
and -40 C, or ff at 1.14 V and 125 C) have not been run. The benches print the
rail at every point but do not judge it, so a rail in dropout shows only
through the frequency.
