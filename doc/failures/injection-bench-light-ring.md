# Injection bench on a lighter ring than the loop's

The first injection bench built its own ring: an ideal 0.9 V rail, an ideal
tuning current, stand-in gates for the output buffers and the sampler dummies,
and no divider. It read 5.9 ps of skew at tt, but with the loads of the level
above the same method gave 11.6 ps, and the loop's code settled 2.4 to 2.9 LSB
from its target. The loop bench used yet another aperture, from a ramp on a
standalone sampler.

Fix: the bench is now a script on the ring multiplier's own netlist with the
regulated rail and the DAC, and the aperture search and the deck are shared
with the loop bench (`benches/toplevel.py`), so both judge the ring by one
definition of the sampling instant. The lock crossing is taken at the two
codes that bracket 400 MHz and interpolated to the exact free-running target,
because the lock crossing moves by several picoseconds a code.
