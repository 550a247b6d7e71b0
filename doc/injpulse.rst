Injection pulse generator (injpulse)
====================================

Design
------

The injection pulse generator turns every rising edge of the 50 MHz reference into a short pulse on ``inj``, which drives the gate of the NMOS switch across p0/n0 inside the ring. The pulse is the AND of the reference with its own delayed inverse, gated by ``inj_en``. A replica of the same gate makes ``sclk``, the clock of the four samplers.

Two inverters buffer ``ref`` into ``rb`` and ``r``. A delay line of four inverters from ``rb`` gives ``d``, the delayed inverse of the reference. A three-input NAND of ``r``, ``d`` and ``inj_en`` followed by an inverter drives ``inj``. At a rising reference edge ``d`` is still high, so ``inj`` rises with ``r`` and falls when ``d`` goes low. The width is therefore three inverter delays of the delay line plus the difference between the two NAND inputs. The ``r`` transistor is placed at the top of the NAND stack, where the two transistors below it are already on, so the start of the pulse does not wait for the stack to discharge. With ``inj_en`` low the NAND output is held at vdd and ``inj`` stays low.

The replica is the same NAND scaled by four. Its ``inj_en`` input is tied to vdd, its middle input is ``e``, and its top input is ``rd``, a copy of ``r`` from a buffer of its own. Its output is ``sclk`` itself. It carries the clock load of the four samplers (about 26 um of gate and a 4 fF wire), so ``sclk`` falls with the main NAND output and moves with it over corners. Two dummy gates keep the load on ``r`` what the replica presented before, so the pulse itself does not depend on the replica.

The buffer of ``rd`` (w=0.9u and 1.8u) is weaker than that of ``r`` and places ``sclk`` later by a gate delay. That is where the ring multiplier's real loads and rail put the no-correction instant against the sampler's aperture, as the injection bench measures it. A capacitor on ``sclk`` gave the same shift at tt but stretched the aperture most at the slow corner, so the buffer is used, which scales like the injection path.

``e`` is the reference, inverted and delayed by about 1.2 ns through a long-channel inverter. At a rising reference edge ``e`` is high and ``sclk`` falls with ``rd``. When ``e`` falls, ``sclk`` returns high and the samplers reset, and their NOR latches hold the decisions for the rest of the cycle. The samplers' inputs load the ring more while they evaluate, so the short window keeps that extra load to about one ring cycle in eight. ``sclk`` runs whether or not ``inj_en`` is high.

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
sclk    output     sampler clock, falls on each rising ref edge and stays low for about 1.2 ns, to the four samplers
======  =========  ===================================================================

Sizing
------

The delay line uses minimum-length inverters of w=0.3u (NMOS) and w=0.6u (PMOS) for the first three stages and w=0.5u and 1u for the last, which gives a sharp end to the pulse. The width window of 80 to 150 ps spans a ratio of 1.9, and an inverter delay changes by 1.8 to 2.0 between the fast and slow corners, so the width should sit near the geometric middle of the window (110 ps) at tt. It is 100 ps at present, because the wider input buffer sharpens ``rb`` and speeds up the delay line, which leaves less margin at the fast corner than at the slow one.

The main NAND uses w=1.5u NMOS and w=1u PMOS. The ``inj`` driver is w=1u (NMOS) and w=2u (PMOS) into the ring's switch gate (w=2u l=0.13u) and a 3 fF wire. The replica NAND uses w=6u NMOS and w=4u PMOS. The input buffer is w=1u and 2u, and the second buffer (w=2u and 4u) drives the main NAND and the replica's dummy gates. The window line is a minimum inverter, one of l=2u and a sharp inverter.

The sampling instant is trimmed by the buffer of ``rd``. With four samplers on ``sclk``, widening it from 0.8u to 0.9u moved ``sclk`` 4.3, 5.6 and 3.1 ps earlier at tt, ss_hot and ff_cold and the pulse centre 2, 2 and 1 ps later, and 1.0u moved ``sclk`` 7.6, 9.8 and 5.5 ps earlier (injpulse bench, schematic). The scale of the replica is a poor trim, because it changes the load of ``r`` and so the pulse width.

The cell contains 36 devices: 4 in the input buffer, 8 in the delay line, 8 in the injection gate and driver, 6 in the window line, 2 in the ``rd`` buffer, 2 dummy gates and 6 in the replica.

Results
-------

The figures below are on the schematic. The ``injpulse`` bench drives ``ref`` from a pulse source through a kit inverter and ``inj_en`` from a kit inverter, loads ``inj`` with the ring (rail 0.8 V, iosc 0.33 mA) and ``sclk`` with four samplers, one on each stage, as in the top level. It is run with ``signoff sim signoff/ring_multiplier.toml injpulse --corner CORNER`` and takes about 7 s. Times are taken at vdd/2 from the rising edge of ``ref``.

==============  ========  ========  =========  ==============================================
Figure          tt        ss_hot    ff_cold    Definition
==============  ========  ========  =========  ==============================================
``width_ps``    100       144       68         width of the ``inj`` pulse
``delay_ps``    219.5     311.5     157.5      ``ref`` to the centre of the ``inj`` pulse
``sclk_ps``     161.4     225.9     120.6      ``ref`` to the falling ``sclk`` edge
``window_ps``   1242      1765      922        time that ``sclk`` stays low
==============  ========  ========  =========  ==============================================

The width at ff_cold is below the 80 ps that the architecture budgets, and the row pulse_width lists it as unmet.

Injection bench
---------------

The ``injection`` bench judges the placement of the sampling instant on the ring that the block injects (the specification's injection_skew row, at most 15 ps). It is the script ``benches/injection.py``, a command bench with every block in its cell list, and it simulates the ring multiplier's own netlist: the regulated rail, the DAC at a static code, the divider, the eight output buffers into 50 fF each and the samplers' real inputs. Its deck and its aperture search are shared with the loop bench (``benches/toplevel.py``), so both benches judge the ring by one definition of the sampling instant.

The skew is the effective sampling instant of the early/late sampler minus the stage-0 crossing in steady lock, where the effective sampling instant is the falling ``sclk`` edge plus the aperture. The aperture is the delay from the falling ``sclk`` edge to the ring crossing at which the sampler's decision flips.

The bench runs in four steps:

1. Two free runs with injection off (code 1606, then a power-law guess) estimate the code of 400 MHz. Two codes eight apart are then run until they bracket 400 MHz, and the target code is interpolated between them. One code moves the ring by only about 0.02%, no more than the noise of a one-cycle free run, so adjacent codes bracket the target only by chance. Each frequency is taken over one whole reference cycle that starts after 40 ns, once the rail has settled from the ring's start, with the samplers clocked.
2. On the free run of the lower code, the reference is moved by 8 steps of bisection until the early sampler's decision flips on a rising crossing of stage 0 (p0 - n0 = 0). The crossing is taken from each run. The aperture is the crossing minus the ``sclk`` edge at the flip.
3. Injection is enabled at each of the two codes, with the reference placed so that the first sampling instant lands on the rising crossing, or in the second run on the falling one. Each run injects three reference cycles after 40 ns (four in the runs below).
4. The skew of the last cycle at each code is interpolated to the target code, where the ring runs at exactly 400 MHz and the lock crossing is the no-correction instant. The change of the skew between the two codes, divided by eight, is the detector's gain in ps a code (``gain_rise_ps_per_lsb``, ``gain_fall_ps_per_lsb``).

A further free run at the lower code, with the reference placed so that each sampling instant falls on a rising crossing of stage 0 as in lock, gives ``load_step_pct``: the period of each ring cycle that holds a sampling edge against the mean of the cycles just before and after it, so that a slow drift of the rail cancels. It is the samplers' load on the ring in their two phases (row sampler_load_step, at most 0.12%, from the spur budget), printed with ``period_swap_ps`` and ``period_other_ps``. The bench is run with ``signoff sim signoff/ring_multiplier.toml injection --corner CORNER`` and takes 11 to 14 minutes a corner on one thread.

The figures below come from single runs of the injection bench (``signoff sim -j 1 signoff/ring_multiplier.toml injection --corner CORNER``, schematic) on this release's netlists, with four injected cycles a lock run. The ff_cold run was made on the weak buffer of 0.8u and 1.6u, before it was widened, and the tt run on the committed 0.9u and 1.8u. The run at ss_hot in the sign-off run was stopped before it ended. Its lock runs on the committed buffer read 0.03 ps at code 1901 and 12.42 ps at code 1909 on the rising crossing, with 400 MHz between the two codes.

==========================  ========  =========  ==========================================================
Figure                      tt        ff_cold    Definition
==========================  ========  =========  ==========================================================
``target_code``             1606.8    1447.7     code at which the free-running ring runs at 400 MHz
``aperture_ps``             58.47     34.54      falling ``sclk`` to the crossing at which the early sampler flips
``skew_rise_ps``            -2.82     2.64       sampling instant minus the lock crossing, rising crossing of p0
``skew_fall_ps``            -2.71     3.50       the same, falling crossing of p0
``skew_ps``                 2.82      3.50       larger magnitude of the two (limit 15 ps)
``gain_rise_ps_per_lsb``    2.016     3.412      change of the skew a code on the rising crossing
``settle_rise_ps``          1.24      0.83       largest change of the skew over the last cycle, either code
``crossing_rise``           0         0          decision of the p2/n2 sampler on the rising crossing
``crossing_fall``           1         1          decision of the p2/n2 sampler on the falling crossing
``period_swap_ps``          2501.8    2499.8     period of the ring cycles that hold a sampling edge
``period_other_ps``         2530.9    2525.2     mean period of the cycles just before and after them
``load_step_pct``           1.15      1.00       difference of the two (limit 0.12%)
==========================  ========  =========  ==========================================================

One code moves the ring by about 0.02% on this operating point, and the lock crossing by 2 to 3.4 ps, so the skew of a few picoseconds that the replica leaves is worth one to two codes in the loop. The samplers still change the ring's period by about 1% in the cycle that holds the sampling edge, which is the open part of the reference spur.
