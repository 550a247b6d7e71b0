Injection pulse generator (injpulse)
====================================

Design
------

The injection pulse generator turns every rising edge of the 50 MHz reference into a short pulse on ``inj``, which drives the gate of the NMOS switch across p0/n0 inside the ring. The pulse is the AND of the reference with its own delayed inverse, gated by ``inj_en``. The same edge also starts the timing detector's clocks: ``tick``, ``sa`` and ``sb``, which open the sampling switches in turn, and ``fire_a`` and ``fire_b``, which release the two sense amplifiers.

An inverter buffers ``ref`` into ``rb``. The pulse path takes two more inverters to ``rbi``, then ``r`` and a delay line of four inverters that gives ``d``, the delayed inverse of the reference. A three-input NAND of ``r``, ``d`` and ``inj_en`` followed by an inverter drives ``inj``. At a rising reference edge ``d`` is still high, so ``inj`` rises with ``r`` and falls when ``d`` goes low. The ``r`` transistor is placed at the top of the NAND stack, where the two transistors below it are already on, so the start of the pulse does not wait for the stack to discharge. With ``inj_en`` low the NAND output is held at vdd and ``inj`` stays low.

The sampling path runs from ``rb`` through three inverters to ``tick``, then through a toggle and one inverter pair to ``sa`` or ``sb``. The toggle is a master-slave pair of clocked inverters. On every rising ``tick`` one of its outputs ``q`` and ``qb`` is pulled down through an NMOS stack and the other is pulled up through a PMOS stack, and ``sa`` follows ``q`` and ``sb`` follows ``qb`` through two inverters. The falling edge of ``sa`` or ``sb`` opens one hold node's switches and is the sampling instant, and the rising edge of the other closes the other hold node's switches. The first inverter after ``q`` or ``qb`` rises slowly and falls fast, so that the closing edge, whose PMOS stack waits for ``tickb``, catches up with the opening one. The two paths hold about as many gates each, so the sampling instant follows the middle of the pulse over corners. The middle inverter of the tick path (w=0.6u and 1.2u) sets the sampling instant.

``fire_a`` falls about 90 ps after ``sa``, when ``tick`` has passed four more inverters and ``q`` is low, and returns high when ``tick`` falls half a reference cycle later. ``fire_b`` does the same for ``sb``. ``tick`` also clocks the crossing flip-flop. The detector's clocks run whether or not ``inj_en`` is high.

Ports
-----

======  =========  ===================================================================
Port    Direction  Description
======  =========  ===================================================================
vdd     supply     1.2 V (1.14 to 1.26 V)
vss     supply     0 V
ref     input      50 MHz reference, vdd swing
inj_en  input      injection enable, active high, from the ref domain
inj     output     injection pulse of 80 to 150 ps on each rising ref edge, to the ring
sa      output     falls on every second rising ref edge (sampling instant of hold node A), rises on the others
sb      output     the same for hold node B, in the other cycles
fire_a  output     low for half a reference cycle while A holds, releases A's sense amplifier
fire_b  output     the same for B
tick    output     ref delayed by four inverters, clocks the crossing flip-flop
======  =========  ===================================================================

Sizing
------

The delay line uses minimum-length inverters of w=0.3u (NMOS) and w=0.6u (PMOS) for the first three stages and w=0.5u and 1u for the last, which gives a sharp end to the pulse. The main NAND uses w=1.5u NMOS and w=1u PMOS, and the ``inj`` driver w=1u and w=2u into the ring's switch gate and a 3 fF wire. ``r`` keeps two dummy gates (w=6u and 4u) from the earlier sampler clock replica, so its edge and the width are as before. The pulse path's two extra inverters are w=2u/4u and w=3u/6u.

The toggle's stacks are w=3u (NMOS) and 4u (PMOS), its keepers w=0.3u l=0.26u. ``sa`` and ``sb`` are driven by w=2u and 4u inverters into two switch gates, the master's inputs and a 4 fF wire each. The inverter before them is w=1.5u (NMOS) and 0.9u (PMOS), skewed as described. The cell contains 82 devices.

Results
-------

The figures below are on the schematic. The ``injpulse`` bench drives ``ref`` from a pulse source through a kit inverter and ``inj_en`` from a kit inverter, loads ``inj`` with the ring (rail 0.9 V, iosc 0.4 mA) and ``sclk`` with both samplers. It is run with ``signoff sim signoff/ring_multiplier.toml injpulse --corner CORNER`` and takes about 7 s. Times are taken at vdd/2 from the rising edge of ``ref``.

==============  ========  ========  =========  ==============================================
Figure          tt        ss_hot    ff_cold    Definition
==============  ========  ========  =========  ==============================================
``width_ps``    100       144       66         width of the ``inj`` pulse
``delay_ps``    217.5     309.5     156.5      ``ref`` to the centre of the ``inj`` pulse
``sclk_ps``     155.1     217.5     114.8      ``ref`` to the falling ``sclk`` edge
``window_ps``   1227      1745      912        time that ``sclk`` stays low
==============  ========  ========  =========  ==============================================

Note that the width at ff_cold is below the 80 ps that the architecture budgets, as it was before the sampling window was added.

Injection bench
---------------

The ``injection`` bench judges the placement of the sampling instant on the ring that the block injects (the specification's injection_skew row, at most 15 ps). It is the script ``benches/injection.py``, a command bench with every block in its cell list, and it simulates the ring multiplier's own netlist: the regulated rail, the DAC at a static code, the divider, the eight output buffers into 50 fF each and the samplers' real inputs. Its deck and its aperture search are shared with the loop bench (``benches/toplevel.py``), so both benches judge the ring by one definition of the sampling instant.

The skew is the effective sampling instant of the early/late sampler minus the stage-0 crossing in steady lock, where the effective sampling instant is the falling ``sclk`` edge plus the aperture. The aperture is the delay from the falling ``sclk`` edge to the ring crossing at which the sampler's decision flips.

The bench runs in four steps:

1. Two free runs with injection off (code 1600, then a power-law guess) estimate the code of 400 MHz. Two adjacent codes are then run until they bracket 400 MHz, and the target code is interpolated between them. Each frequency is taken over one whole reference cycle that starts after 40 ns, once the rail has settled from the ring's start, with the samplers clocked.
2. On the free run of the lower code, the reference is moved by 8 steps of bisection until the early sampler's decision flips on a rising crossing of stage 0 (p0 - n0 = 0). The crossing is taken from each run. The aperture is the crossing minus the ``sclk`` edge at the flip.
3. Injection is enabled at each of the two codes, with the reference placed so that the first sampling instant lands on the rising crossing, or in the second run on the falling one. Each run injects five reference cycles after 40 ns.
4. The skew of the last cycle at each code is interpolated to the target code, where the ring runs at exactly 400 MHz and the lock crossing is the no-correction instant. The lock crossing moves by about 4 ps a code at tt.

The same free run gives ``load_step_pct``: the period of the ring cycle that holds the sampling edge against the mean of the others, the samplers' load on the ring in their two phases (row sampler_load_step, at most 0.12%, from the spur budget). The bench is run with ``signoff sim signoff/ring_multiplier.toml injection --corner CORNER`` and takes 11 to 14 minutes a corner on one thread.

The figures below come from one ``signoff sim`` run of the bench at each corner on the schematic, with the sampling buffer as committed.

======================  ========  ========  =========  ==========================================================
Figure                  tt        ss_hot    ff_cold    Definition
======================  ========  ========  =========  ==========================================================
``target_code``         1489.8    1485.6    1398.8     code at which the free-running ring runs at 400 MHz
``aperture_ps``         66.1      101.0     39.6       falling ``sclk`` to the crossing at which the early sampler flips
``skew_rise_ps``        1.86      7.61      -7.09      sampling instant minus the lock crossing, rising crossing of p0
``skew_fall_ps``        1.40      7.62      -10.86     the same, falling crossing of p0
``skew_ps``             1.86      7.62      10.86      larger magnitude of the two (limit 15 ps)
``settle_rise_ps``      0.58      0.26      5.39       largest change of the skew over the last cycle, either code
``settle_fall_ps``      2.06      0.26      4.37       the same, falling crossing
``crossing_rise``       0         0         0          decision of the p2/n2 sampler on the rising crossing
``crossing_fall``       1         1         1          decision of the p2/n2 sampler on the falling crossing
``period_evaluate_ps``  2550.0    2535.0    2542.4     period of the ring cycle that holds the sampling edge
``period_reset_ps``     2493.8    2495.7    2495.0     mean period of the other ring cycles
``load_step_pct``       2.25      1.57      1.90       difference of the two (limit 0.12%)
======================  ========  ========  =========  ==========================================================

At ff_cold the lock crossing alternates by about 5 ps from cycle to cycle at the upper code, so the skew there holds less margin than the figure suggests. The sampler's aperture grows by a factor of 2.6 from ff_cold to ss_hot while the skew stays within 11 ps, because the replica and its buffer follow the injection path. The samplers still load the ring about 2% more in the cycle that holds the sampling edge, which is the open part of the reference spur.
