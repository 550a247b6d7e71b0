Timing sampler (sampler)
========================

Design
------

The sampler is a StrongARM sense amplifier followed by an SR latch. On each falling edge of ``clk`` it compares ``inp`` with ``inn`` and drives ``out`` to 1 if ``inp`` is the higher, else to 0, and ``out`` holds until the next falling edge. Four instances sit in the ring multiplier, one on each stage, all clocked by ``sclk`` from the injection pulse generator, which falls at every rising reference edge and rises again about 1.2 ns later. The one on p0/n0 tells whether the ring arrived early or late. The one on p2/n2, which is at a full-swing extreme at that instant, tells which crossing of stage 0 the ring is held on. The two on stages 1 and 3 have open outputs and are there so that every ring node carries the same load in both phases of ``sclk``.

The inputs are ring nodes that swing from 0 to ``vreg`` and cross near 0.45 V. An NMOS input pair would sit below its threshold there, so the input pair is PMOS and the amplifier is the PMOS mirror image of the usual circuit. ``clk`` drives the PMOS tail and the two output resets directly, with no inverter in the cell. While ``clk`` is high the tail is off and the outputs ``a`` and ``b`` are held at vss. When ``clk`` falls the tail turns on, the pair drains charge at rates set by the two inputs, and the cross-coupled PMOS and NMOS pairs regenerate until one output is at vdd and the other at vss. The side of the lower input rises, so ``b`` rises when ``inp`` is higher than ``inn``.

The pair drains (``xp``, ``xn``) have no reset switches. During reset they discharge through the regeneration PMOS to about one PMOS threshold, so regeneration begins as soon as the tail conducts. In a probe deck with a sharp clock edge, removing the two drain resets and narrowing the regeneration PMOS from 0.6 um to 0.5 um shortened the aperture from 62 ps to 49 ps.

The outputs reset low, so the latch is built from two NOR gates. ``a`` resets ``out`` and ``b`` sets it. Both outputs carry exactly one NOR input, which keeps the regeneration nodes balanced. During reset both NOR inputs are low and the latch holds its state.

Ports
-----

=====  =========  ===============================================================
Port   Direction  Description
=====  =========  ===============================================================
vdd    supply     1.2 V (1.14 to 1.26 V)
vss    supply     0 V
clk    input      sampling clock, vdd swing, samples on the falling edge, resets while high
inp    input      ring node, 0 to vreg swing
inn    input      complementary ring node, 0 to vreg swing
out    output     1 if inp > inn at the last falling clk edge, held, vdd swing
=====  =========  ===============================================================

Sizing
------

With the inputs at 0.45 V and the tail node close to vdd, the input devices see about 0.75 V of source-gate voltage, where a w=1u l=0.13u PMOS carries about 38 uA at tt. The pair is w=1.5u l=0.13u, which is the gate load that the sampler adds to each ring node. The tail is w=6u so that the pair sees nearly all of vdd as soon as ``clk`` falls.

The regeneration pairs are w=0.5u (PMOS) and w=0.3u (NMOS), small to keep the pair drains and outputs light. The two output resets are w=0.3u, because the sampler resets for almost the whole reference cycle. The clock load of one sampler is the tail and the two resets (6.6 um of gate), so ``sclk`` drives 26.4 um of gate. The NOR latch uses w=0.3u NMOS and w=1u PMOS in a two-high stack.

The cell contains 17 devices: 9 in the amplifier and 8 in the latch.

Results
-------

The figures below are from the ``sampler`` bench at tt (1.2 V, 27 C) on the schematic, with nominal devices, run with ``signoff sim signoff/ring_multiplier.toml sampler --corner tt``. The clock comes from a pulse source through a kit inverter (w=1u and 2u). Each input is driven through 1 kOhm with a 5 fF wire capacitor, and ``out`` drives a kit inverter. The bench takes about 30 s.

=================  ==========  ==================================================================
Figure             Value       Definition
=================  ==========  ==================================================================
``offset_mv``      -0.14 mV    input step (inp minus inn, common mode 0.45 V) at which the decision flips, by 14 steps of bisection over -20 to +20 mV
``offset_ps``      -0.008 ps   offset_mv over 18 mV/ps, the slope of the bench's own input ramp
``clk_q_ps``       408 ps      falling clk at vdd/2 to out at vdd/2, rising, 10 mV input after a -30 mV decision
``aperture_ps``    53 ps       time from the falling clk at vdd/2 to the input crossing that the decision follows
=================  ==========  ==================================================================

Because the devices are nominal, the offset is the systematic part only. The offset under mismatch has not been simulated. Note that the ring's own differential slope at the crossing is about 4 mV/ps at tt, so one millivolt of offset is worth about 0.25 ps on the ring. The clock-to-output delay grows as the input shrinks and only has to stay well inside the low time of ``sclk``, 0.9 ns at ff_cold.

The aperture is found with a ramp on the inputs (each side 0 to 0.9 V in 100 ps) crossing at 9 ns, by 12 steps of bisection on the clock delay, and it is measured from the crossing at the sources, ahead of the 1 kOhm resistors. The figure that the loop depends on is the aperture on the ring itself, with ``sclk`` from ``injpulse`` and the ring's slower crossing. The ``injection`` bench measures it (80 ps at tt) and places the effective sampling instant against the no-correction instant, as described in the injection pulse generator's page.

Load on the ring
----------------

The sampler input presents a different load to the ring while it resets and while it evaluates. During evaluation the pair sources sit at vdd and the channels are inverted. During reset the tail node floats and the pair follows the ring node, so the gate load is smaller. Static PMOS gates on stages 1 and 3 copied only the evaluating state and gave a phase error of about 7 ps on alternate outputs with no mismatch, so every stage now carries the same sampler (see the failure note on the sampler dummies). ``sclk`` is therefore low for only about 1.2 ns of each reference cycle, and the NOR latch holds the decision for the rest. With the sampling instant on the crossing, as in lock, the ring cycle that holds the sampling edge still differs from its neighbours by 0.9 to 1.2% in the injection bench (``load_step_pct``, three corners, sign-off run), against the 0.12% that the spur budget allows, so the reference spur stays at -32 dBc in the loop at tt.

Small inverters on the ring rail in front of the samplers removed the step (0.08%) but put the sampling instant about 140 ps behind the ring's crossing, a delay that follows the ring's slow edges and not the logic, and no placement of ``sclk`` held the injection skew within 15 ps at both ss_hot and tt. They were taken back. Two hold nodes a ring node, used in turn, removed the step too but were not adopted (see the failure note on the switched-hold detector). The ``clk_q_ps`` figure above (408 ps) stays well inside the 1.2 ns window.
