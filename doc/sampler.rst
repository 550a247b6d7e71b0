Timing detector (sampler)
=========================

Design
------

The timing detector tells the tracking logic, once every reference cycle, whether stage 0 of the
ring crossed before or after the injection's no-correction instant (``early``) and on which of its
two crossings the ring is held (``crossing``). It is one cell, ``sampler``, with four parts:

* ``stage_sampler`` on p0/n0, which makes the early decision,
* ``sampler_load`` on p1/n1, p2/n2 and p3/n3, which gives those nodes the same load,
* ``crossing_flop``, which makes the crossing decision from stage 0's output buffer,
* ``sense``, the sense amplifier with its latch, used twice inside ``stage_sampler``.

The sampling instant is the falling edge of ``sa`` or ``sb``, which opens an NMOS switch between
each ring node and a hold node. Each ring node has two such switches and two hold nodes, A and B,
used in turn. While A holds the sample of this reference cycle and its sense amplifier compares
it, B tracks the ring, and at the next sampling edge they swap. A ring node therefore always
carries one closed switch with one hold node behind it and one open switch, so its load does not
change with the detector's phase. The hold node that closes again kept the sample of one
reference cycle before, taken on the same crossing when the loop is in lock, so it shares almost
no charge with the ring when it reconnects.

The sense amplifiers are PMOS-input StrongARM stages, because the ring crosses near 0.45 V where an
NMOS pair would sit below threshold. Their tail is a current source of about 50 uA that also
conducts in reset, into the reset switches. A clocked tail would float low in reset and jump to
vdd at the start of each comparison, lifting the 3 fF hold nodes by some 0.4 V. ``fire_a`` releases
A's reset about 90 ps after A starts to hold and keeps it released for half a reference cycle, so
even a small input has time to resolve. Each amplifier drives a NOR latch, and a transmission-gate
multiplexer passes the latch of the half that holds (``sa`` low selects A) to ``early``. The logic
reads ``early`` on the next rising reference edge.

``crossing`` comes from a TSPC flip-flop clocked by ``tick``, the rising edge that starts the
swap. Its input is stage 0's own output through the divider dummy of ``clk_out4``, so the output
buffers keep equal loads. At the tick, a quarter to half a ring cycle before the sampling instant
once the buffer's delay is counted, it reads the level before the crossing: 0 on the rising
crossing of p0 - n0 and 1 on the falling crossing, as the earlier design did.

Ports
-----

==========  =========  ===============================================================
Port        Direction  Description
==========  =========  ===============================================================
vdd         supply     1.2 V (1.14 to 1.26 V)
vss         supply     0 V
sa, sb      input      switch clocks from ``injpulse``, high while the half tracks
fire_a/b    input      sense amplifier clocks, low while the half compares
tick        input      rising at each reference edge, clocks the crossing flip-flop
stage0      input      stage 0's output level (p0 above n0), vdd swing
p0 .. n3    input      ring nodes, 0 to vreg swing
early       output     1 if p0 > n0 at the last sampling instant, vdd swing
crossing    output     stage 0's level before the last sampling instant, vdd swing
==========  =========  ===============================================================

Sizing
------

The switches are w=0.5u, which with a hold node of about 3 fF (the pair's gate and the switch's
junction) tracks the ring within a few picoseconds and keeps the channel charge on the ring small.
The pair is w=1.5u l=0.13u, and the tail w=1u l=0.5u. The loads on stages 1 to 3 are one switch held
closed onto a copy of the pair in its reset state and one switch held open. ``stage_sampler`` has
44 devices, each load 9, the flip-flop 11, and the cell 82.

Results
-------

The ``sampler`` bench drives the switch and fire clocks through kit inverters and the inputs
through 1 kOhm with 5 fF, as ring nodes. At tt on the schematic (``signoff sim
signoff/ring_multiplier.toml sampler --corner tt``):

=================  ==========  ==================================================================
Figure             Value       Definition
=================  ==========  ==================================================================
``offset_mv``      -2.29 mV    input step (common mode 0.45 V) at which A's decision flips, by bisection
``offset_ps``      -0.13 ps    offset_mv over 18 mV/ps, the slope of the bench's own input ramp
``clk_q_ps``       243 ps      falling ``fire_b`` at vdd/2 to ``early`` at vdd/2, 10 mV after a -30 mV decision
``aperture_ps``    -31 ps      input crossing that the decision follows, against the falling ``sa`` at vdd/2
=================  ==========  ==================================================================

The aperture is negative because the switch opens early on the falling edge of ``sa``, where its
gate drops below the node voltage plus a threshold, and because the hold node lags the ring node.
The figure that the loop depends on is the aperture on the ring itself, measured by the
``injection`` bench on the whole netlist, which places the sampling instant against the
no-correction instant (see the injection pulse generator's page).
