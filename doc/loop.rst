Loop bench
==========

The loop bench closes the whole loop on transistors at one corner. Every
analog block is the kit-device netlist that sign-off supplies, wired by
``analog/ring_multiplier.spice``, and the tracking integrator with the DAC
decode runs inside ngspice through ``d_cosim`` (``benches/logic_cosim.inc``).
It is one script, ``benches/loop.py``, which signoff runs as the command bench
``loop`` with every block in its cell list. Every run has one thread, the
corner's fixed seed and the corner's run folder.

Start point
-----------

The bench first solves one operating point of the loop deck at code 1600, with
the reference idle and the logic holding the code. The eight ring nodes are
held at one instant of the oscillation, both sampler latch outputs (``early``
and ``crossing``) at 0 V and the DAC lines at the code, all by ``.ic``, so the
ring, the latches and the code are fixed before the search starts. This run
alone may use gmin and source stepping. The bench then checks the point and
stops with a message if ``bg_ready`` or ``reg_ready`` is low, ``vreg`` lies
outside 0.75 to 1.0 V, a latch is unresolved or a node voltage is not finite.

Its node voltages are written to ``start.nodeset`` (and the logic's own nodes
to ``start_logic.nodeset``), and every later run of the full deck includes them
as ``.nodeset``. The nodes that a run sets itself (ring, latches, DAC lines,
preset straps) and the DAC's internal nodes, which follow the code, are left
out. Every later run must converge by Newton alone from that guess.

The search is bounded by counts in every run. Newton stops after itl1 = 200
iterations and each gmin or source step after itl2 = 100. The transient
operating point that ngspice 45 otherwise falls back to is turned off by
``optran`` with a step of 0. A run that does not converge makes the bench exit
with its name, the corner and its log within a few minutes.

Characterisation
----------------

The bench then finds the code at which the free-running ring, with all its
loads, runs at exactly 8 x 50 MHz at the corner. Frequency against code
follows a power law closely enough for a secant in log-log coordinates, so two
runs at fixed codes (1600, near the typical target, then the power-law guess)
give an estimate. A third run is the loop deck itself with injection disabled
and the preset code held, and the target code is taken from it. The reference
keeps running in all three, because the samplers load the ring differently
while they reset and while they evaluate, and the frequency is measured over
exactly one reference cycle (30 to 50 ns after the ring's preset start). A
short deck of the injpulse and sampler cells then finds the sampler's aperture,
the delay from the falling edge of sclk to the instant its decision flips, with
a differential ramp of the ring's slope. Its latches are held at 0 V by
``.ic`` as in the loop deck.

``python3 benches/loop.py --characterise``, run with the signoff environment of
a corner, stops after the characterisation, to check the start point and the
three runs at that corner without the loop run.

Closed loop
-----------

The loop run starts from the preset code, 2 LSB above the estimated target, at
gain 0. Up to its first injecting edge, the third reference edge, the loop deck
is the third characterisation run with the reference shifted so that a rising
stage-0 crossing comes 200 ps after the sampling instant (sclk plus aperture).
The shift also moves the samplers' load pattern, so the first cycle's error is
printed as measured. Injection is enabled half a reference cycle before that
edge, and the tracking logic is released 5 ns after it.

The run lasts 0.8 us, 40 reference cycles, of which the first two pass before
the first injecting edge. At gain 0 the code moves 1/8 LSB a reference cycle,
so a 2 LSB preset offset takes 16 cycles to work off, and 22 cycles remain
after that for ``lock_cycles``. The step is limited to 40 ps with
``method=trap``, as in the characterisation.

Note that the preset is 2 LSB above the secant estimate of the first two runs,
not above the final target. The power law holds only roughly over that step,
and the preset lies 3.9, 4.5 and 6.2 LSB above the final target at tt, ss_hot
and ff_cold (3.1 and 6.1 LSB at tt and ff_cold with the second run on the
logic deck). At ff_cold the code needs about 34 cycles to come within 2 LSB of
the target, so ``lock_cycles`` cannot reach 20 there until the preset follows
the final target.

Run time
--------

One corner must finish within 30 minutes on one thread, with at most 5 of
them in the characterisation. The deck holds 619 kit transistors, and the PSP
models cost about 35 us of CPU a device and time point. ngspice reduces trtol
from 7 to 1 when XSPICE instances are present, so the runs with the logic in
``d_cosim`` take about twice the time points of the static-code runs (68
against 30 a nanosecond at tt). The tolerance is kept: the preset run with
``xtrtol=7`` moved the ring's crossings by up to 18 ps and its frequency by
716 ppm within 54 ns.

The figures below come from ``signoff sim``, one thread a corner, with the
three corners and other simulations running on the same machine. ff_cold
reached only 662 ns of its loop run within the 30 minutes, so the bench does
not yet meet the limit at that corner.

=================== ============= ============= =============
                    tt            ss_hot        ff_cold
=================== ============= ============= =============
start point         source, 31 s  gmin, 10 s    source, 46 s
characterisation    3.6 min       2.7 min       4.5 min
loop time points    53474         41468         (stopped)
loop run            25.5 min      20.3 min      over 25.5 min
whole bench         29.1 min      23.0 min      over 30 min
=================== ============= ============= =============

The bench prints each run's time points and seconds, the loop run's device
count, time points and minutes, and the whole bench's minutes.

Figures
-------

=============== =====================================================================
figure          definition
=============== =====================================================================
lock_cycles     reference cycles, counted back from the last, in which the ring makes
                exactly N cycles (rising crossings of p0 - n0), the stage-0 crossing
                nearest the sampling instant (sclk plus aperture) lies within 50 ps of
                it, and the code lies within 2 LSB of the target. The count is zero
                unless the code first moved towards the target and both decision signs
                occur among the counted cycles.
code_offset_lsb mean integer code over the counted cycles less the free-running target
                code, or over the last 20 cycles when none is counted (the log says
                so)
spur_dbc        larger of the two reference spurs of clk_out0 against its carrier,
                from the spectrum of the counted cycles (a whole number of reference
                cycles, so no window is needed), or of the last 20 cycles when fewer
                than 10 are counted
power_mw        mean power from vdd over the same cycles, transistors only (the
                logic runs in d_cosim and draws nothing)
devices         kit transistors in the loop deck
time_points     accepted time points of the loop run
loop_minutes    wall-clock time of the loop run
bench_minutes   wall-clock time of the whole bench, start point included
=============== =====================================================================

The bench prints a line a reference cycle with the ring's count, the sampled
phase error, the code and both decisions, so a failed lock can be read from the
log. The measurements are in ``benches/measure.py`` and are tested by
``tests/test_measure.py`` on signals with known answers.
