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

The bench first solves one operating point of the loop deck at code 1606, with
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

Every deck of the bench, and of the injection bench, is built by
``benches/toplevel.py`` from the ring multiplier's own netlist. Every run sets
``xtrtol`` to 7, because ngspice otherwise lowers the truncation tolerance from
7 to 1 in a deck that holds XSPICE models, and the loop deck would then
integrate the ring differently from the static-code runs (about 700 ppm in
frequency, more than a code).

Characterisation
----------------

The bench then finds the code at which the free-running ring, with all its
loads, runs at exactly 8 x 50 MHz at the corner. Frequency against code
follows a power law closely enough for a secant in log-log coordinates, so two
static-code runs (1606, the typical target, then the power-law guess)
give the target code. The second run lands within a few codes of it. The
reference keeps running, and the frequency is measured over exactly one
reference cycle that starts after 40 ns, when the rail has recovered from the
ring's start.

The aperture is then found on the second run's free-running ring with the
injection bench's search: the reference is moved by 6 steps of bisection over
-20 to 236 ps until the early sampler's decision flips on a rising stage-0
crossing (a resolution of 4 ps, ample against the 50 ps phase window). The
characterisation takes about 5 minutes.

``python3 benches/loop.py --characterise``, run with the signoff environment of
a corner, stops after the characterisation.

Closed loop
-----------

The loop run starts from the preset code, 2 LSB above the target, at gain 0.
The reference is shifted so that a rising stage-0 crossing comes 200 ps after
the sampling instant (sclk plus aperture) of the first injecting edge, the
third reference edge. The crossings there are those of the second
characterisation run, with time scaled by the power law to the preset's
frequency, so the first cycle's error is printed as measured. Injection is
enabled half a reference cycle before that edge, and the tracking logic is
released 5 ns after it.

The run lasts 0.8 us, 40 reference cycles, of which the first two pass before
the first injecting edge. At gain 0 the code moves 1/8 LSB a reference cycle.
The preset lies within the 2 LSB window of ``lock_cycles`` once the code has
moved by half an LSB, so about 34 cycles remain for ``lock_cycles``. The step
is limited to 50 ps with ``method=trap``, 50 points a ring cycle.

Run time
--------

One corner must finish within 30 minutes on one thread. The deck holds 678 kit
transistors, and the PSP models cost about 35 us of CPU a device and time
point on an idle core and up to twice that with eight runs side by side. The
bench prints each run's time points and seconds, the loop run's device count,
time points and minutes, and the whole bench's minutes.

On the new operating point a 1 us run at tt with the first sampler clock took
28.3 minutes for the loop run and 39.2 minutes in all, with eight benches
running side by side (29708 time points), and the runs at ss_hot and ff_cold
did not finish within 30 minutes. The run was cut to 0.8 us and the step
limit raised from 40 to 50 ps for every bench of the ring multiplier's deck.
The figures of the sign-off run are in the README.

That first run at tt held 8 ring cycles in every reference cycle within 10 ps
of phase error, but the code walked from 1608 to 1603 against a target of
1606.3, because the sampling instant sat a few picoseconds after the
no-correction instant and one code moves the lock crossing by only about
2 ps on this operating point (failure note on the loop's sampler clock).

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

Lock transient
--------------

``doc/lock_tt.png`` shows the code, the sampled phase error and the early decision in each
reference cycle of the loop bench at tt in the sign-off run, from the first injected cycle on. It is drawn
by ``doc/plots/lock.py`` (``make plots``) from ``doc/plots/lock_tt.csv``, which the same script
writes from a loop bench log with ``--record``. Both files are generated and are not edited by hand.
