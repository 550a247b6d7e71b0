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

1. Two free runs with injection off (code 1606, then a power-law guess) estimate the code of 400 MHz. Two codes eight apart are then run until they bracket 400 MHz, and the target code is interpolated between them. Taking the second free run as one code of the first pair was tried to save a run; at tt it put 400 MHz near one end of the pair, where the far code had not settled in three injected cycles. One code moves the ring by only about 0.02%, no more than the noise of a one-cycle free run, so adjacent codes bracket the target only by chance. Each frequency is taken over the reference cycle from 22 ns, the first reference edge after the rail has settled from the ring's start (20 ns), with the samplers clocked.
2. On the free run of the lower code, the reference is moved by 6 steps of bisection (the flip within 4 ps) until the early sampler's decision flips on a rising crossing of stage 0 (p0 - n0 = 0). The crossing is taken from each run. The aperture is the crossing minus the ``sclk`` edge at the flip.
3. Injection is enabled at each of the two codes, with the reference placed so that the first sampling instant lands on the rising crossing, or in the second run on the falling one. Each run injects three reference cycles from the first reference edge after the rail has settled (22 ns). Injection from the first edge, at 2 ns, was tried to save time: with the rail still settling there, the first cycle started 50 to 80 ps off at ss_hot and the skew still moved by 10 ps in the third cycle.
4. The skew of the last cycle at each code is interpolated to the target code, where the ring runs at exactly 400 MHz and the lock crossing is the no-correction instant. The change of the skew between the two codes, divided by eight, is the detector's gain in ps a code (``gain_rise_ps_per_lsb``, ``gain_fall_ps_per_lsb``).

A further free run at the lower code over two reference cycles after the rail has settled, with the reference placed so that each sampling instant falls on a rising crossing of stage 0 as in lock, gives ``load_step_pct``: the period of each ring cycle that holds a sampling edge against the mean of the cycles just before and after it, so that a slow drift of the rail cancels. It is the samplers' load on the ring in their two phases (row sampler_load_step, at most 0.12%, from the spur budget), printed with ``period_swap_ps`` and ``period_other_ps``. The bench is run with ``signoff sim signoff/ring_multiplier.toml injection --corner CORNER`` and its run time a corner stands under Results.

The figures below come from runs of this release's injection bench at one corner each (``signoff sim -j 1 signoff/ring_multiplier.toml injection --corner CORNER``, schematic, run "sim"), with up to seven other benches side by side; they took 11.7, 10.0 and 15.1 minutes. The sign-off run of this release gave the same figures value for value, in 13.2, 11.4 and 17.9 minutes.

==========================  ========  ========  =========  ==========================================================
Figure                      tt        ss_hot    ff_cold    Definition
==========================  ========  ========  =========  ==========================================================
``target_code``             1606.6    1903.9    1450.1     code at which the free-running ring runs at 400 MHz
``aperture_ps``             58.71     96.19     36.91      falling ``sclk`` to the crossing at which the early sampler flips
``skew_rise_ps``            0.52      2.69      6.08       sampling instant minus the lock crossing, rising crossing of p0
``skew_fall_ps``            0.83      2.84      2.66       the same, falling crossing of p0
``skew_ps``                 0.83      2.84      6.08       larger magnitude of the two (limit 15 ps)
``gain_rise_ps_per_lsb``    2.765     1.469     3.786      change of the skew a code on the rising crossing
``gain_fall_ps_per_lsb``    2.915     1.409     2.939      the same on the falling crossing
``settle_rise_ps``          1.19      0.10      8.30       largest change of the skew over the last cycle, either code
``settle_fall_ps``          3.02      1.79      2.67       the same on the falling crossing
``crossing_rise``           0         0         0          decision of the p2/n2 sampler on the rising crossing
``crossing_fall``           1         1         1          decision of the p2/n2 sampler on the falling crossing
``period_swap_ps``          2498.2    2493.1    2501.6     period of the ring cycles that hold a sampling edge
``period_other_ps``         2533.0    2535.7    2525.5     mean period of the cycles just before and after them
``load_step_pct``           1.37      1.68      0.94       difference of the two (limit 0.12%)
==========================  ========  ========  =========  ==========================================================

At ff_cold the rising lock at the upper code had not settled in three cycles (8.3 ps in the last), so its skew carries a few picoseconds of doubt. The loop bench, with its own aperture and lock runs, finds larger offsets at ss_hot and ff_cold than this bench's skew (loop page): its transistor run locks 15.9 ps early at ss_hot and 10 to 11 ps late at ff_cold with the code 1 to 2 LSB off the target, where this bench interpolates to the target itself.

One code moves the ring by about 0.02% on this operating point, and the lock crossing by 1.4 to 3.8 ps, so a skew of a few picoseconds is worth one to four codes in the loop. The samplers still change the ring's period by 0.9 to 1.7% in the cycle that holds the sampling edge, which is the open part of the reference spur.

Crossings
~~~~~~~~~

The bench was run once at each crossing that the sign-off corners leave out, ss at -40 C and 1.14 V and ff at 125 C and 1.26 V (``signoff sim -j 1 signoff/ring_multiplier.toml injection --corner ss_hot --at temp=-40``, and ``--corner ff_cold --at temp=125``, schematic). At ss and -40 C the operating point is not found from nothing within the iteration limits, nor at 27 C; the bench then solves it at 125 C and walks it to -40 C in steps of at most 25 K, as the tempco bench does, and starts there. Both crossings now start; in the release before, the bench found no operating point at ff and 125 C.

==========================  ==============  ==============
Figure                      ss, -40 C       ff, 125 C
==========================  ==============  ==============
``target_code``             1914.2          1328.6
``aperture_ps``             128.87          27.69
``skew_rise_ps``            46.63           -14.23
``skew_fall_ps``            46.12           -14.31
``skew_ps`` (limit 15 ps)   46.63 (missed)  14.31 (met)
``gain_rise_ps_per_lsb``    10.914          0.592
``settle_rise_ps``          8.11            0.42
``load_step_pct``           1.16 (missed)   0.049 (met)
bench time                  12.2 min        11.9 min
==========================  ==============  ==============

At ss and -40 C the ring needs 0.99 V for 400 MHz on the tt code's current and sits at its ceiling (regulator page), where a code moves the lock crossing by about 11 ps and the lock had not settled in three cycles; the sampling instant lies 47 ps after the no-correction instant. At ff and 125 C the skew is just inside its limit, with the opposite sign. Both are the timing detector's open offset (design review R19).

