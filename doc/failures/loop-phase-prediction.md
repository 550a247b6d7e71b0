# First injecting edge placed from a static run

The loop bench placed the reference so that a rising stage-0 crossing would
come 200 ps after the first sampling instant, taking the crossings from the
second static-code run and scaling time by the frequency ratio to the preset
code. In the loop run at tt the ring had run faster from its start (2.33 to
2.45 ns periods in the first 10 ns against 2.47 to 2.53 ns in the static run),
because the logic's deck starts the DAC lines from its bridges, and its
crossings came 0.6 ns away from the prediction. The first injected cycle read
-383 ps and the loop slipped one ring cycle while it pulled in.

Fix: a third characterisation run is the loop deck itself, logic included,
with injection off up to just past its first injecting edge, and the
reference shift is taken from its crossings. The first injected cycle then
prints 19 to 47 ps at the three corners, which is after that cycle's own
injection has removed most of the 200 ps.
