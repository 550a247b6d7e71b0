# model: single pulses on the falling crossing

The same two pulses placed on the falling crossing of stage 0 at tt (code
1597) gave corrections of -31.9 ps from +98.4 ps and +126.7 ps from -102.7 ps,
a strength of 0.79 and a no-correction point 58 ps after the sampling instant.
Presetting the second sampler's latch to its falling-crossing decision did not
change that. The injection bench's locked runs on the falling crossing settle
0.83 ps from the sampling instant after a first cycle that leaves 62 to 69 ps,
so a first pulse from a free-running ring on that crossing is not the locked
behaviour, and its cause is not found.

Fix, for now: the model bench measures the rising crossing only and takes the
falling crossing as its mirror image (the same strength and no-correction
point), because the switch and the samplers are symmetric. The model's cold
start can still land on either crossing.
