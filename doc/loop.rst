Loop bench
==========

The loop bench closes the loop at one corner in the specification's two runs,
because the whole loop on transistors ran 23 to over 30 minutes a corner with
the benches side by side (failure note on the loop bench's time). Ten reference
cycles of the whole loop on transistors, started at the preset code with a
phase error, show the ring's count and the sign of each correction and give
the spur and the power. A settling run with a behavioural oscillator, fitted
to this bench's own transistor runs at the same corner, carries the same start
on for 40 reference cycles and gives the lock cycles and the code offset. Each
figure names its run in the log.

In the transistor run every analog block is the kit-device netlist that
sign-off supplies, wired by ``analog/ring_multiplier.spice``, and the tracking
integrator with the DAC decode runs inside ngspice through ``d_cosim``
(``benches/logic_cosim.inc``). The settling run keeps that logic and replaces
the ring, the DAC and the samplers by behavioural models (``benches/settling.py``).
The bench is one script, ``benches/loop.py``, which signoff runs as the
command bench ``loop`` with every block in its cell list. Every run has one
thread, the corner's fixed seed and the corner's run folder.

Start point
-----------

The bench first solves one operating point of the loop deck at code 1606, with
the reference idle and the logic holding the code. The eight ring nodes are
held at one instant of the oscillation, both sampler latch outputs (``early``
and ``crossing``) at 0 V and the DAC lines at the code, all by ``.ic``, so the
ring, the latches and the code are fixed before the search starts. This run
alone may use gmin and source stepping. The bench then checks the point and
stops with a message if ``bg_ready`` or ``reg_ready`` is low, ``vreg`` lies
outside 0.59 to 1.06 V (the lowest rail at which ring start-up was shown and the pass device's reach), a latch is unresolved or a node voltage is not finite.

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
reference cycle from 22 ns, the first reference edge after the rail has
recovered from the ring's start (20 ns, within 0.1 mV at the three corners).

The aperture is then found on the second run's free-running ring with the
injection bench's search: the reference is moved by 5 steps of bisection over
-20 to 236 ps until the early sampler's decision flips on a rising stage-0
crossing (the flip within 8 ps, the aperture within 4 ps). A third run, the
loop deck itself at the preset code with injection off up to just past the
first injecting edge, gives the ring's crossings there.

``python3 benches/loop.py --characterise``, run with the signoff environment of
a corner, stops after the characterisation.

Transistor run
--------------

The transistor run starts from the preset code, 2 LSB above the target, at
gain 0. The reference is shifted so that a rising stage-0 crossing of the
preset run comes 200 ps after the sampling instant (sclk plus aperture) of the
first injecting edge, the reference edge at 22 ns; the first cycle's error is
printed as measured. Injection is enabled half a reference cycle before that
edge, and the tracking logic is released 5 ns after it. The run holds ten
reference cycles from that edge. The step is limited to 50 ps with
``method=trap``, 50 points a ring cycle.

It must show the loop's count and the sign of its corrections: exactly 8 ring
cycles in every reference cycle, a first code change towards the target, and a
mean phase error over the last five cycles smaller than the 200 ps it started
from. If any of these fails, the log says which and ``lock_cycles`` is 0
whatever the settling run gives. The spur and the power are taken over its
last eight reference cycles.

Settling run
------------

The settling run is a deck of its own (``benches/settling.py``) with the same
reference, the same logic in ``d_cosim`` and the same preset and release
instants:

- the ring is four differential stages of behavioural current sources and
  capacitors with tanh gain, whose drive follows the code as the transistor
  ring's frequency does near the target, f = 400 MHz x (code / target) ^ e,
  with the target and exponent e of the characterisation's free runs; the
  code is read from the DAC lines that the logic drives;
- the capacitance is set by one free run of the behavioural ring with the
  code held at the preset, so that it runs at the power law's frequency there
  (every time constant of the model scales with it), and the ring is released
  so that its rising crossing lies 200 ps after the first sampling instant, as
  in the transistor run;
- the samplers are ideal latches that decide at the transistor run's sampling
  instants (sclk plus aperture after each reference edge);
- the injection switch is a conductance across stage 0 that conducts for the
  width of the transistor run's switch pulse (``xcore.inj`` above half the
  supply). Its strength and the instant of its pulse are fitted in five runs
  of ten cycles with the code held at the transistor run's last code: the
  pulse is moved by 0.7 of the difference between the mean phase errors of the
  two runs over the transistor run's last five cycles that hold that code, and
  the strength is scaled by the ratio of the error left one cycle after the
  first injection, by at most 0.7 to 1.4 a run, because the strength also moves
  the lock point when the code is off its target. The run nearest to the
  transistor run in both is kept, and the log prints each fit and the rms
  difference of the kept run's phase errors from the transistor run's.

No divider is modelled: the tracking logic does not read it, and the ring's
cycles in each reference cycle are counted on stage 0 itself. The settling
run then holds 40 reference cycles from the first injecting edge, with the
tracking logic released as in the transistor run, and ``lock_cycles`` and
``code_offset_lsb`` are read from it with the same measurements as before.

The behavioural deck takes a fixed step of 5 ps. At 10 ps its phase errors
moved by up to 4 ps, and at 20 ps the behavioural ring lost the lock.

Model comparison
----------------

After the settling run the bench runs the real-number model (``model/``) from
the transistor run's preset and 200 ps phase error and compares the two
responses to that step. The model takes its ring from the bench's two free
runs (the power law through them, with the code as current at the DAC's design
unit) and its injection from two more runs of the loop deck at the preset,
each with one pulse placed 100 ps late or early against the sampling instant.
A pulse moves the ring's phase by -beta (e - x), where e is the crossing's
error against the sampling instant and x the error at which the pulse corrects
nothing. The shift is read from the ring's crossings after the pulse against
the preset run's, so the two runs give beta and x (0.913 and +0.93 ps at tt, Results).
The other parameters keep the model's tt defaults, which the phase step does
not use, and the model's rail term is set to zero because the free runs were
taken on the corner's settled rail.

``agree_pct`` is the largest difference between the two phase-error
trajectories over the first eight reference cycles, relative to the 200 ps
step. The transistor run's error is the stage-0 crossing nearest the sampling
instant, which lies inside the pulse, so the model's error is taken after its
pulse, e - beta (e - x). The log also prints the cycle in which each run first
changes the code. The comparison is of the step response: both runs start from
the same code and error, and the eight cycles end before the code's dither
sets in.

Run time
--------

One corner must finish within 30 minutes on one thread, and should within 20
with the benches side by side. The loop deck holds 697 kit transistors, and
the PSP models cost most of each run's time: a free run of 68 ns at tt took
122 s with 1811 time points, of which 100 s were spent loading the matrix.
The bench prints each run's time points and seconds, the transistor run's
device count, time points and minutes, the settling run's fit and time, and
the whole bench's minutes.

Figures
-------

=================== =================================================================
figure              definition
=================== =================================================================
lock_cycles         settling run: reference cycles, counted back from the last, in
                    which the ring makes exactly N cycles (rising crossings of
                    p0 - n0), the stage-0 crossing nearest the sampling instant lies
                    within 50 ps of it, and the code lies within 2 LSB of the
                    target. The count is zero unless the code first moved towards
                    the target and both decision signs occur among the counted
                    cycles, and it is zero if the transistor run fails its checks.
code_offset_lsb     settling run: mean integer code over the counted cycles less the
                    free-running target code, or over the last 20 cycles when none
                    is counted (the log says so)
spur_dbc            transistor run: larger of the two reference spurs of clk_out0
                    against its carrier, over its last eight reference cycles (a
                    whole number of reference cycles, so no window is needed)
power_mw            transistor run: mean power from vdd over the same cycles,
                    transistors only (the logic runs in d_cosim and draws nothing)
transistor_checks   1 when the transistor run holds N ring cycles in every reference
                    cycle, first moves the code towards the target and reduces the
                    phase error, else 0
settling_fit_rms_ps rms difference between the fitted settling model's phase errors
                    and the transistor run's over its ten cycles
agree_pct           largest difference between the real-number model's phase errors
                    after each pulse and the transistor run's sampled errors over the
                    first eight cycles, in percent of the 200 ps step
devices             kit transistors in the loop deck
time_points         accepted time points of the transistor run
loop_minutes        wall-clock time of the transistor run
bench_minutes       wall-clock time of the whole bench, start point included
=================== =================================================================

The bench prints a line a reference cycle of each run with the ring's count,
the sampled phase error, the code and both decisions, so a failed lock can be
read from the log. The measurements are in ``benches/measure.py`` and are tested by
``tests/test_measure.py`` on signals with known answers.

Results
-------

On the extracted ring, with a regulator fitted to it, the same bench gave the figures below on the netlists of 558ca68 (``signoff sim -j 1 signoff/ring_multiplier.toml loop --corner CORNER`` there, with up to nine other benches side by side). This release keeps the schematic ring and its regulator in the models configuration; the table after it is the schematic run of the release before, whose netlists this release keeps.

=====================  ========  ========  ========  ===================
figure                 tt        ss_hot    ff_cold   run
=====================  ========  ========  ========  ===================
target code            1613.64   1987.04   1399.66   characterisation
exponent               0.234     0.209     0.228     characterisation
aperture (ps)          51.0      96.3      39.5      characterisation
lock_cycles            29        39        0         settling run
code_offset_lsb        +0.88     +0.03     +2.79     settling run
spur_dbc               -26.88    -25.70    -30.06    transistor run
power_mw               1.794     1.658     1.980     transistor run
agree_pct              27.18     10.26     6.89      model against transistors
bench minutes          21.2      16.6      23.0
=====================  ========  ========  ========  ===================

At tt the transistor run's code change from 1616 to 1615 in cycle 5 crosses a binary carry, and the phase error of the next cycle reads -37.5 ps against +10.6 and +12.0 ps around it, which sets agree_pct (failure note on the DAC's carry). At ss_hot the loop locks for the first time. At ff_cold the transistor cycles settle 3 to 4.6 ps late and the code moves up, away from the target.

Schematic ring, release before
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Runs of this release's bench at one corner each (``signoff sim -j 1
signoff/ring_multiplier.toml loop --corner CORNER``, schematic), with up to
six other benches side by side:

=====================  ========  ========  ========  ===================
figure                 tt        ss_hot    ff_cold   run
=====================  ========  ========  ========  ===================
target code            1606.60   1909.28   1445.90   characterisation
preset                 1609      1911      1448      characterisation
aperture (ps)          60.2      98.0      34.0      characterisation
transistor_checks      1         1         0         transistor run
spur_dbc               -27.39    -26.10    -31.29    transistor run
power_mw               1.837     1.685     2.031     transistor run
settling_fit_rms_ps    15.14     5.34      18.17     settling fit
lock_cycles            33        0         0         settling run
code_offset_lsb        0.73      -2.18     3.50      settling run
beta                   0.913     0.865     0.973     model pulse runs
no correction (ps)     +0.93     +1.83     +16.93    model pulse runs
agree_pct              7.32      9.67      3.16      model comparison
loop_minutes           3.5       3.0       4.2       transistor run
bench_minutes          13.5      12.8      16.0      whole bench
=====================  ========  ========  ========  ===================

The model changes the code first in cycle 5 at tt and ss_hot, against cycle 3
on transistors, and at ff_cold both change it in cycle 8, and both move it
away from the target. The sign-off run of this release gave the same figures,
with the loop bench at 16.6, 13.9 and 19.8 minutes. The transistor run's sampled phase errors over its
last five cycles read -6.2 to -2.4 ps at tt, -16.2 to -15.7 ps at ss_hot and
6.5 to 10.9 ps at ff_cold. At tt the settling run holds the last 33 of its 40
cycles, the code alternating between 1607 and 1608 with both decision signs.
At ss_hot the transistor run's lock point lies 15.9 ps early at code 1910, and
the settling run walks the code down to 1906, 3.3 LSB below the target, where
the sampled error is still 6 ps early. At ff_cold the transistor run sits 10
to 11 ps late at code 1448, 2.1 LSB above the target, so its first code
change goes to 1449, away from the target, and no lock is counted (failure
note on the detector's offset at ff_cold). The model's pulse runs place the
no-correction point 16.9 ps after the sampling instant there, which is the
same offset seen from the injection side.

Lock transient
--------------

``doc/lock_tt.png`` shows the code, the sampled phase error and the early decision in each
reference cycle of the loop bench at tt, from the first injecting edge on, for the transistor run
and the settling run; the file names the run it was recorded from. It is drawn
by ``doc/plots/lock.py`` (``make plots``) from ``doc/plots/lock_tt.csv``, which the same script
writes from a loop bench log with ``--record``. Both files are generated and are not edited by hand.
