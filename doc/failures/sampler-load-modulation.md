# Sampler load moves the ring at the reference rate

The sampler's PMOS input pair loads the ring less while its tail is off (reset,
ref low) than while it evaluates (ref high). At tt the stage-0 period was
2452 ps during reset and 2539 ps during evaluation, so the ring's frequency
moves by about 3.5% every reference cycle. The loop bench first measured the
free-running ring with ref idle, which is the reset state, so its target code
lay several percent off, and the closed loop walked the code upwards without
reaching it. The same modulation puts a large reference spur on the outputs
(-20.6 dBc in the loop bench at tt).

Tried: a matched inverter pair in front of the sense amplifier, so that the
ring sees constant gate loads. The buffers added about 65 ps to the sampler's
aperture on the ring's slow crossings, and the injection bench then measured a
skew of 70 ps, which sclk cannot absorb because it is already taken from the
earliest point of the replica path. The change was taken back.

Fix for now: the loop bench keeps the samplers clocked while it characterises
the ring and measures its frequency over exactly one reference cycle. The spur
is open and listed against the row reference_spur.
