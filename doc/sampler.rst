Timing sampler (sampler)
========================

Design
------

The sampler is a StrongARM sense amplifier followed by an SR latch. On each rising edge of ``clk`` it compares ``inp`` with ``inn`` and drives ``out`` to 1 if ``inp`` is the higher, else to 0, and ``out`` holds until the next rising edge. Two instances sit in the ring multiplier, both clocked by ``sclk`` from the injection pulse generator. One samples p0/n0 and tells whether the ring arrived early or late. The other samples p2/n2, which is at a full-swing extreme at that instant, and tells which crossing of stage 0 the ring is held on.

The inputs are ring nodes that swing from 0 to ``vreg`` and cross near 0.45 V. An NMOS input pair would sit below its threshold there, so the input pair is PMOS and the amplifier is the PMOS mirror image of the usual circuit. An inverter inside the cell makes ``clkb``. While ``clk`` is low, ``clkb`` is high, the PMOS tail is off, and four NMOS switches hold both outputs ``a`` and ``b`` and both pair drains at vss. When ``clk`` rises the tail turns on, the pair drains charge at rates set by the two inputs, and the cross-coupled PMOS and NMOS pairs regenerate until one output is at vdd and the other at vss. The side of the lower input rises, so ``b`` rises when ``inp`` is higher than ``inn``.

The outputs reset low, so the latch is built from two NOR gates. ``a`` resets ``out`` and ``b`` sets it. Both outputs carry exactly one NOR input, which keeps the regeneration nodes balanced. During reset both NOR inputs are low and the latch holds its state.

Ports
-----

=====  =========  ===============================================================
Port   Direction  Description
=====  =========  ===============================================================
vdd    supply     1.2 V (1.14 to 1.26 V)
vss    supply     0 V
clk    input      sampling clock, vdd swing, samples on the rising edge
inp    input      ring node, 0 to vreg swing
inn    input      complementary ring node, 0 to vreg swing
out    output     1 if inp > inn at the last rising clk edge, held, vdd swing
=====  =========  ===============================================================

Sizing
------

With the inputs at 0.45 V and the tail node close to vdd, the input devices see about 0.75 V of source-gate voltage, where a w=1u l=0.13u PMOS carries about 38 uA at tt. An NMOS of the same size carries only 2.3 uA with 0.45 V on its gate. The pair is w=1.5u l=0.13u, which is the gate load that the sampler adds to each ring node and that the dummy inputs on p1/n1 and p3/n3 must copy. The tail is w=4u so that it drops little of the drive.

The regeneration pairs are w=1u (PMOS) and w=0.5u (NMOS). The reset switches are w=0.3u, because the low half of the 50 MHz clock leaves them 10 ns. The clock inverter is w=1u (NMOS) and w=2u (PMOS), because it drives the tail and four resets. The NOR latch uses w=0.3u NMOS and w=1u PMOS in a two-high stack.

The cell contains 21 devices: 2 in the clock inverter, 11 in the amplifier and 8 in the latch.

Results
-------

The figures below are from the ``sampler`` bench at tt (1.2 V, 27 C) on the schematic, with nominal devices, run with ``signoff sim signoff/ring_multiplier.toml sampler --corner tt``. The clock comes from a pulse source through a kit inverter. Each input is driven through 1 kOhm with a 5 fF wire capacitor, and ``out`` drives a kit inverter. The bench takes about 35 s.

=================  ==========  ==================================================================
Figure             Value       Definition
=================  ==========  ==================================================================
``offset_mv``      -0.56 mV    input step (inp minus inn, common mode 0.45 V) at which the decision flips, by 14 steps of bisection over -20 to +20 mV
``offset_ps``      -0.031 ps   offset_mv over the slope of a ring crossing, 2 x 0.9 V per 100 ps (18 mV/ps)
``clk_q_ps``       462 ps      clk at vdd/2 to out at vdd/2, rising, 10 mV input after a -30 mV decision
``aperture_ps``    70 ps       time from clk at vdd/2 to the input crossing that the decision follows
=================  ==========  ==================================================================

Because the devices are nominal, the offset is the systematic part only, which comes from the unequal loads on ``out`` and ``outb`` and from clock kickback. The offset under mismatch has not been simulated. The clock-to-output delay grows as the input shrinks. It only has to stay well inside the 10 ns high time of the clock.

The aperture is found with a full ring-like crossing on the inputs (each side 0 to 0.9 V in 100 ps, so 18 mV/ps differential) at 9 ns, by 12 steps of bisection on the clock delay. It is measured from the crossing at the sources, ahead of the 1 kOhm source resistors, and it contains the delay of the internal clock inverter (31 ps at tt in a separate run of the same deck). The sampler therefore decides on the ring as it stands about 70 ps after ``sclk`` rises. The ``injection`` bench places ``sclk`` itself on the crossing, so the effective sampling instant of the early/late sampler lies about 70 ps after the no-correction instant. This must be settled before the loop is closed, either by moving ``sclk`` earlier by the aperture or by a faster sampler.
