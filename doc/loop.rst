Loop bench
==========

The loop bench closes the whole loop on transistors at one corner. Every
analog block is the kit-device netlist that sign-off supplies, wired by
``analog/ring_multiplier.spice``, and the tracking integrator with the DAC
decode runs inside ngspice through ``d_cosim`` (``benches/logic_cosim.inc``).
It is one script, ``benches/loop.py``, which signoff runs as the command bench
``loop`` with every block in its cell list.

Characterisation
----------------

The bench first finds the code at which the free-running ring, with all its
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
a differential ramp of the ring's slope. The characterisation takes about four
minutes at tt.

Closed loop
-----------

The loop run starts from the preset code, 2 LSB above the estimated target, at
gain 0. Up to its first injecting edge, the third reference edge, the loop deck
is the third characterisation run with the reference shifted so that a rising
stage-0 crossing comes 200 ps after the sampling instant (sclk plus aperture).
The shift also moves the samplers' load pattern, so the first cycle's error is
printed as measured. Injection is enabled half a reference cycle before that
edge, and the tracking logic is released 5 ns after it. The run lasts 1 us.

Figures
-------

=============== =====================================================================
figure          definition
=============== =====================================================================
lock_cycles     reference cycles, counted back from the last, in which the ring makes
                exactly N cycles (rising crossings of p0 - n0), the stage-0 crossing
                nearest the sampling instant (sclk plus aperture) lies within 50 ps of it, and the code lies within 2 LSB
                of the target. The count is zero unless the code first moved towards
                the target and both decision signs occur among the counted cycles.
spur_dbc        larger of the two reference spurs of clk_out0 against its carrier,
                from the spectrum of the counted cycles (a whole number of reference
                cycles, so no window is needed), or of the last 20 cycles when fewer
                than 10 are counted
power_mw        mean power from vdd over the same cycles, transistors only (the
                logic runs in d_cosim and draws nothing)
devices         kit transistors in the loop deck
time_points     accepted time points of the loop run
=============== =====================================================================

The bench prints a line a reference cycle with the ring's count, the sampled
phase error, the code and both decisions, so a failed lock can be read from the
log. The measurements are in ``benches/measure.py`` and are tested by
``tests/test_measure.py`` on signals with known answers.
