# Sampler isolation inverters and the sampling instant over corners

The samplers were placed behind small inverters on the ring rail, so that the
ring's load no longer changed between their reset and evaluation. In a free
run of the whole netlist at tt the cycle that held the sampling edge then
matched the others within 0.08%, against 1.6% without them. The inverters see
the ring's slow single-ended edges (10 to 90% in about 360 ps rising and
780 ps falling at tt), and their outputs cross about 140 ps after the ring's
own p0/n0 crossing. The injection bench read a skew of -102 ps at tt.

Two inverters after the sclk replica brought tt to -13 ps, but ss_hot read
+74 ps: the isolation delay follows the ring's edges, which the loop holds at
400 MHz, while the compensating delay follows the logic's speed. A biased PMOS
pair in place of the inverters (about 60 ps of delay) read -65 ps at tt and
-95 ps at ss_hot.

Fix: none yet. The samplers sit on the ring nodes again, with the short
sampling window, and the isolation is open under the row reference_spur. An
isolation stage whose delay is small against the spread of the logic's delay,
or a sampling clock that follows the same ring edges, is still needed.
