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
over the reference cycle from 22 ns, the first reference edge after 20 ns, once
the rail has recovered from the ring's start. ``vreg`` is averaged over the same cycle and printed
beside every frequency, so that a drift can be told apart from a rail that has
left regulation.

A moved temperature or supply is a copy of the corner's header with its
``.temp`` or ``.param vdd`` line replaced. The process, the passives and the
wire scale stay those of the corner. The code nearest 400 MHz is found by a
secant in log-log coordinates from code 1606, the tt code, and is accepted within
0.5% of 400 MHz, which takes one to four runs. Every free run fails if ``vreg``
moves more than 0.2 mV over its window, so no figure is taken on a settling rail.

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
transient operating point is turned off. A step whose point is not found is
split in halves, at most twice: at ss and 1.14 V the step from 52 to 76 C
failed Newton, gmin and source stepping alike at code 1823, where it had
converged at code 1825.

Results
-------

The figures below come from the schematic netlists, from the tempco and
supply benches of this release run one corner at a time with
``signoff sim -j 1 signoff/ring_multiplier.toml BENCH --corner CORNER`` (run
"sim"), with seven other benches side by side. Every frequency is taken over
the reference cycle from 22 ns. The specification allows a drift of 4% over
temperature and 1% over supply.

===========  ==========  ==========  ==========  ========================================
Figure       tt          ss_hot      ff_cold     Run
===========  ==========  ==========  ==========  ========================================
code         1606        1823        1423        tempco, search at 27 C
f at -40 C   393.89 MHz  386.47 MHz  396.92 MHz  tempco
f at 27 C    399.95 MHz  399.58 MHz  399.70 MHz  tempco
f at 125 C   399.60 MHz  395.25 MHz  405.74 MHz  tempco
vreg -40 C   0.8332 V    0.9313 V    0.7369 V    tempco
vreg 27 C    0.8014 V    0.9053 V    0.7023 V    tempco
vreg 125 C   0.7391 V    0.8461 V    0.6379 V    tempco
drift        1.52%       3.28%       1.51%       ``tempco.drift_pct``
code         1606        1894        1436        supply, search at 1.20 V
f at 1.14 V  401.18 MHz  399.42 MHz  404.96 MHz  supply
f at 1.20 V  399.95 MHz  400.36 MHz  399.90 MHz  supply
f at 1.26 V  399.52 MHz  401.50 MHz  398.56 MHz  supply
vreg 1.14 V  0.8019 V    0.8461 V    0.7385 V    supply
vreg 1.20 V  0.8014 V    0.8468 V    0.7371 V    supply
vreg 1.26 V  0.8014 V    0.8475 V    0.7369 V    supply
spread       0.42%       0.52%       1.60%       ``supply.drift_pct``
===========  ==========  ==========  ==========  ========================================

The tempco bench took 3.4, 5.4 and 5.4 minutes and the supply bench 3.5, 4.5
and 6.7 minutes at tt, ss_hot and ff_cold. The sign-off run of this release
(``.ci/run`` on a clean clone) gave the same figures value for value. The sign-off run of the release
before, whose windows started at 42 ns, read 1.46%, 3.16% and 1.38% over
temperature and 0.42%, 0.53% and 1.60% over supply.

The ring now runs where both its rail and its current set its speed, and the
regulator moves the rail with temperature as the ring needs (regulator page).
At tt the rail falls from about 0.834 V at -40 C to 0.738 V at 125 C, and the
frequency at the 27 C code stays within 1.6% over that range, against 34.6% on
the earlier operating point with its rail near 0.91 V.

Supply drift meets its limit at tt and ss_hot but not at ff_cold. There the
rail moves by only 1.6 mV over 1.14 to 1.26 V, which is worth about 0.55% at
0.34%/mV, and the rest of the spread follows vdd itself through the blocks on
vdd that load the ring nodes (failure note on the supply drift at ff_cold).

Crossings
---------

The tempco bench searches at 27 C and then walks to -40 and 125 C at the
corner's own supply and passives, so its run at a corner covers that process
corner from -40 to 125 C whatever the corner's temperature: ss at 1.14 V and
ff at 1.26 V are the runs at ss_hot and ff_cold above. A run with
``--at temp=`` gives the same figures, because the start temperature only sets
the first operating point.

Limitations
-----------

Mismatch, trim settings other than 1000, and the supply crossings (ss at
1.26 V, ff at 1.14 V) have not been run. Under mismatch the regulator's rail
spreads by about 28 mV at tt (failure note on the rail spread), which the
code search absorbs at 27 C but which moves the drift figures by an amount
that has not been simulated.
