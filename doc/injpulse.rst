Injection pulse generator (injpulse)
====================================

Design
------

The injection pulse generator turns every rising edge of the 50 MHz reference into a short pulse on ``inj``, which drives the gate of the NMOS switch across p0/n0 inside the ring. The pulse is the AND of the reference with its own delayed inverse, gated by ``inj_en``. A replica of the same gate makes ``sclk``, the clock of the four samplers.

Two inverters buffer ``ref`` into ``rb`` and ``r``. Two paths from ``rb`` end the pulse, and a NAND of their outputs gives ``d``, the delayed inverse of the reference, which falls only once both have arrived. The width is therefore set by the longer of the two paths:

* The gate path is three minimum inverters (``d1`` to ``d3``). Its delay follows the gate speed of the corner.
* The starved path charges ``s`` through the switch ``xm38`` from a PMOS source whose current is a copy of half a ring tail, mirrored from the ring's tail bias ``iosc``. The loop sets that current for 400 MHz, so it is higher where the devices are slow, and the delay of this path moves over the corners about half as much as a gate delay.

At the slow corners the gate path is the longer one. That keeps the pulse long enough for the gate and the driver to reach full swing, which takes over 110 ps from ``r`` to ``inj`` at ss_hot. At the fast corners the starved path is the longer one and holds the width above 80 ps. At tt ``s`` crosses vdd/2 about 20 ps before ``d3`` but is still rising when ``d3`` arrives, so both paths set the width there.

A three-input NAND of ``r``, ``d`` and ``inj_en`` followed by an inverter drives ``inj``. At a rising reference edge ``d`` is still high, so ``inj`` rises with ``r`` and falls when ``d`` goes low. The ``r`` transistor is placed at the top of the NAND stack, where the two transistors below it are already on, so the start of the pulse does not wait for the stack to discharge. With ``inj_en`` low the NAND output is held at vdd and ``inj`` stays low. Between pulses ``rb`` is high, so ``s`` is reset to vss and the source's drain ``sp`` is held at vdd.

The starved path runs from vdd, not from the ring's rail, so ``s`` swings rail to rail and needs no level shifter. Its current copy (``xm33``, the ring's tail device at half width on ``iosc``) draws 26 uA from vdd at tt. It adds 8.6 um² of gate to ``iosc``, about 3% of the ring's own diode and tails, and its drain sits on the PMOS diode, so the pulses do not disturb the ring's bias.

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
iosc    input      the ring's tail bias (gate of its tail sources), from the idac
ref     input      50 MHz reference, vdd swing
inj_en  input      injection enable, active high, from the ref domain
inj     output     injection pulse of 80 to 150 ps on each rising ref edge, to the ring
sclk    output     sampler clock, falls on each rising ref edge and stays low for about 1.2 ns, to the four samplers
======  =========  ===================================================================

Sizing
------

The gate path uses minimum-length inverters of w=0.3u (NMOS) and w=0.6u (PMOS). The NAND that ends the pulse has w=1.2u NMOS in series, ``d3`` at the top and ``s`` at the bottom, and w=0.4u PMOS in parallel. The PMOS only restore ``d`` between pulses, so they are kept small to keep the load on ``s`` and ``d3`` light. Wider series NMOS (2u) made both paths slower, through the extra load on ``s`` and ``d3``.

The starved path takes half a ring tail (w=4.3u l=2u on ``iosc``) into a PMOS diode of w=1u, and its source is 1.8 times the diode (w=1.8u), so about 47 uA charge ``s`` at tt. That sets ``s`` to trip the NAND about 76 ps after ``rb`` falls at tt. Both mirror devices have minimum length, because with the source's drain at vdd between pulses its charge is shared onto ``s`` when the switch closes, and longer and wider devices share more and leave less of the delay to the current. A PMOS capacitor of 4u by 4u holds ``bp``, because the drain of the source kicks it at every edge. Without it the fast corners came out 4 to 6 ps narrower in runs by hand. The switch and the reset device on ``rb`` are minimum size, so the starved path adds only 0.9 um of gate to ``rb``. That load moves ``r``, ``rd`` and so ``sclk`` about 3.6 ps later at tt, 5.3 ps at ss_hot and 2.6 ps at ff_cold, and the pulse start by about the same amount.

The main NAND uses w=1.5u NMOS and w=1u PMOS. The ``inj`` driver is w=1u (NMOS) and w=2u (PMOS) into the ring's switch gate (w=2u l=0.13u) and a 3 fF wire. The replica NAND uses w=6u NMOS and w=4u PMOS. The input buffer is w=1u and 2u, and the second buffer (w=2u and 4u) drives the main NAND and the replica's dummy gates. The window line is a minimum inverter, one of l=2u and a sharp inverter.

The sampling instant is trimmed by the buffer of ``rd``. With four samplers on ``sclk``, widening it from 0.8u to 0.9u moved ``sclk`` 4.3, 5.6 and 3.1 ps earlier at tt, ss_hot and ff_cold and the pulse centre 2, 2 and 1 ps later, and 1.0u moved ``sclk`` 7.6, 9.8 and 5.5 ps earlier (injpulse bench, schematic, with the four-inverter delay line of the release before). The scale of the replica is a poor trim, because it changes the load of ``r`` and so the pulse width.

The cell contains 44 devices: 4 in the input buffer, 6 in the gate path, 6 in the starved path and its mirror, 4 in the NAND that ends the pulse, 8 in the injection gate and driver, 6 in the window line, 2 in the ``rd`` buffer, 2 dummy gates and 6 in the replica.

Results
-------

The figures below are on the schematic. The ``injpulse`` bench drives ``ref`` from a pulse source through a kit inverter and ``inj_en`` from a kit inverter, loads ``inj`` with the ring (rail 0.8 V, iosc 0.33 mA) and ``sclk`` with four samplers, one on each stage, as in the top level. The ring's ``iosc`` also biases the starved path, so the bench holds it near the tt code's current (334.6 uA) at every corner. It is run with ``signoff sim -j 1 signoff/ring_multiplier.toml injpulse --corner CORNER``, and with ``--corner ss_hot --at temp=-40`` and ``--corner ff_cold --at temp=125`` for the two crossings, and takes about 6 s a point. Times are taken at vdd/2 from the rising edge of ``ref``.

==============  ========  ========  =========  ==========  ==========  ==============================================
Figure          tt        ss_hot    ff_cold    ss, -40 C   ff, 125 C   Definition
==============  ========  ========  =========  ==========  ==========  ==============================================
``width_ps``    108       138       88         148         78          width of the ``inj`` pulse (80 to 150 ps)
``delay_ps``    225.5     312.5     171.5      307.5       176.5       ``ref`` to the centre of the ``inj`` pulse
``sclk_ps``     164.94    231.23    123.20     219.16      138.48      ``ref`` to the falling ``sclk`` edge
``window_ps``   1239      1760      919        1310        1284        time that ``sclk`` stays low
==============  ========  ========  =========  ==========  ==========  ==============================================

The row pulse_width is met at the three corners, with 8 ps to spare at ff_cold and 12 ps at ss_hot. With the four-inverter delay line of the release before the same bench gave 100, 144 and 68 ps. The width is missed at ff and 125 C (78 ps) and met with 2 ps to spare at ss and -40 C. Those two crossings are the extremes of the starved path, which runs 97 ps from ``rb`` to its trip at ss and -40 C against 65 ps at ff and 125 C in the runs by hand described next. It follows the trip of the NMOS that senses ``s`` and the turn-on of the switch, which are both gate-like, more than the copied current.

The bench's 0.33 mA lies close to the current at which the top level runs at 400 MHz, which is the target code of the injection bench times the DAC's unit current at the corner (334.8, 361.8 and 337.9 uA at tt, ss_hot and ff_cold). The bench deck run by hand with ngspice on signoff's models for the corner, with ``iosc`` at these currents and the rail at the regulator's vreg (0.8016, 0.8461 and 0.7370 V), gave widths of 106, 136 and 88 ps. With 363.8 uA on a 0.99 V rail at ss and -40 C and 309.6 uA on a 0.636 V rail at ff and 125 C, taking the unit current of the corner's own process at both, it gave 144 and 80 ps.

The pulse's centre moved 6.0 ps later at tt, 1.0 ps later at ss_hot and 14.0 ps later at ff_cold against the release before, and ``sclk`` 3.6, 5.3 and 2.6 ps later, so against ``sclk`` the centre moved +2.4, -4.3 and +11.4 ps. The injection bench below measures what that does to the sampling instant.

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

The figures below come from runs of the injection bench with this pulse generator at tt and ss_hot (``signoff sim -j 1 signoff/ring_multiplier.toml injection --corner CORNER``, schematic, run "sim"), one bench at a time on a machine shared with other work. They took 7.6 and 6.9 minutes. ff_cold and the two crossings were not run with this pulse generator.

==========================  ========  ========  ==========================================================
Figure                      tt        ss_hot    Definition
==========================  ========  ========  ==========================================================
``target_code``             1606.7    1903.8    code at which the free-running ring runs at 400 MHz
``aperture_ps``             59.93     100.4     falling ``sclk`` to the crossing at which the early sampler flips
``skew_rise_ps``            -1.25     14.39     sampling instant minus the lock crossing, rising crossing of p0
``skew_fall_ps``            -0.44     14.56     the same, falling crossing of p0
``skew_ps``                 1.25      14.56     larger magnitude of the two (limit 15 ps)
``gain_rise_ps_per_lsb``    2.432     1.928     change of the skew a code on the rising crossing
``gain_fall_ps_per_lsb``    2.433     1.858     the same on the falling crossing
``settle_rise_ps``          3.39      1.05      largest change of the skew over the last cycle, either code
``settle_fall_ps``          1.63      1.06      the same on the falling crossing
``crossing_rise``           0         0         decision of the p2/n2 sampler on the rising crossing
``crossing_fall``           1         1         decision of the p2/n2 sampler on the falling crossing
``period_swap_ps``          2498.6    2493.7    period of the ring cycles that hold a sampling edge
``period_other_ps``         2532.8    2535.2    mean period of the cycles just before and after them
``load_step_pct``           1.35      1.64      difference of the two (limit 0.12%)
==========================  ========  ========  ==========================================================

With the four-inverter delay line of the release before, the same bench gave a skew of 0.83, 2.84 and 6.08 ps at tt, ss_hot and ff_cold, apertures of 58.71, 96.19 and 36.91 ps, and a load step of 1.37, 1.68 and 0.94%. injection_skew is still met at tt and ss_hot, but at ss_hot with only 0.44 ps to spare. There the pulse centre sits 4.3 ps earlier against ``sclk`` than before (injpulse bench), because the pulse is 6 ps narrower and the load on ``rb`` delays ``sclk`` slightly more than the pulse start, and the aperture reads 4.2 ps longer, about the bisection's 4 ps step. Together they account for about 8.5 of the 11.7 ps by which the skew grew. At ff_cold the centre moved 11.4 ps later against ``sclk``, which by the same reckoning would take the skew from +6 ps to about -5 ps, but that corner was not run.

One code moves the ring by about 0.02% on this operating point, and the lock crossing by 1.9 to 2.4 ps at tt and ss_hot, so a skew of a few picoseconds is worth one to several codes in the loop. The samplers still change the ring's period by 1.4 to 1.6% in the cycle that holds the sampling edge, which is the open part of the reference spur.

Loop at tt
~~~~~~~~~~

The loop bench was run once at tt with this pulse generator (``signoff sim -j 1 signoff/ring_multiplier.toml loop --corner tt``, schematic, run "sim", 10.7 minutes). Its transistor run held 686 devices over 5953 time points.

=====================  ===========  ============  =======================
Figure                 this pulse   release       run
=====================  ===========  ============  =======================
target code            1606.47      1606.60       characterisation
preset                 1608         1609          characterisation
aperture (ps)          59.2         60.2          characterisation
transistor_checks      1            1             transistor run
spur_dbc               -27.53       -27.39        transistor run (limit -35)
power_mw               1.863        1.837         transistor run
settling_fit_rms_ps    21.58        15.14         settling fit
lock_cycles            39           33            settling run (at least 20)
code_offset_lsb        -0.11        0.73          settling run (within 1)
agree_pct              16.42        7.32          model comparison (at most 20)
=====================  ===========  ============  =======================

lock_typical, lock_corners and code_offset hold at tt, and the settling run ends on code 1606 with the sampled error at 0.3 ps. The power rose by the copy's 26 uA from vdd. reference_spur is still missed by the same margin as before, since the samplers' load step is unchanged. The transistor run's sampled errors read 33.4 ps in its first cycle, 6.5 to -4.6 ps in cycles 1 to 5 and -0.4 to 0.6 ps in cycles 7 to 9, but -28.4 ps in cycle 6. The code stepped from 1608 to 1607 at 121.310 ns, 65 ps after the reference edge of cycle 5, which is a carry across the four lowest binary cells of the DAC. The ring cycle that follows that pulse lasted 2560 ps, against 2582 to 2611 ps after the pulses of cycles 4, 6 and 7 (the run's saved waveforms), so cycle 6 was sampled about 30 ps early. That carry is the likely cause, but it was not checked. That cycle sets the model comparison's largest difference (32.8 ps) and most of the settling fit's rms. The model still carries the four-inverter line's pulse delay (219.5 ps at tt), against 225.5 ps now.

Crossings
~~~~~~~~~

With the four-inverter delay line of the release before, the bench was run once at each crossing that the sign-off corners leave out, ss at -40 C and 1.14 V and ff at 125 C and 1.26 V (``signoff sim -j 1 signoff/ring_multiplier.toml injection --corner ss_hot --at temp=-40``, and ``--corner ff_cold --at temp=125``, schematic). At ss and -40 C the operating point is not found from nothing within the iteration limits, nor at 27 C; the bench then solves it at 125 C and walks it to -40 C in steps of at most 25 K, as the tempco bench does, and starts there. Both crossings now start; in the release before, the bench found no operating point at ff and 125 C.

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

