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

The loop bench then kept the samplers clocked while it characterised the ring
and measured its frequency over exactly one reference cycle, which put the
target right but left the spur at -22.7 dBc.

Part fix: sclk is now low for only about 1 ns of each reference cycle, and the
NOR latch holds the decision for the rest, so the heavier load lasts one ring
cycle in eight instead of four. The ring cycle that holds the sampling edge is
still about 1.6% longer than the others (row sampler_load_step, at most
0.12%), so the spur stays open. Isolation inverters are in the note on the
sampler isolation and the sampling instant.
