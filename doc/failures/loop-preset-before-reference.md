# DAC code before the first reference edge

The tracking integrator takes its preset on a reference edge, and the bridges
out of `d_cosim` show the reset state until then, so the DAC ran at code 0 (and
at full scale during the operating point) for the first nanoseconds of every
loop run. The ring's phase at the first reference edge was then unknown.

Fix: while `load` is held, `loop_logic` passes `load_code` straight to the
decode, as a manual code would be, and the loop deck holds the DAC lines at the
preset during the operating point. The loop deck repeats the preset run of the
characterisation exactly up to its first reference edge, so the ring's
crossings there are known.
