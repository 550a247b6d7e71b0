# loop: the code walked away at tt on the first sampler clock

The first loop run on the new operating point (`signoff sim -j 1 signoff/ring_multiplier.toml loop --corner tt` with a 1 us run, schematic) held exactly 8 ring cycles in every reference cycle and a phase error within 10 ps, but the early decision was 1 in nearly every cycle, and the code walked from the preset 1608 to 1603 against a free-running target of 1606.3 (code_offset -2.71 LSB, lock_cycles 0, spur -29.25 dBc). The two extra samplers load `sclk` and moved its falling edge 10.6 ps later, and on the new operating point one code moves the lock crossing by only about 2 ps (injection bench, codes 8 apart), so a few picoseconds of skew put the code more than 2 LSB off.

The sampler clock's weak buffer in `injpulse` was widened from w=0.8u to 0.9u, which moves `sclk` 4 to 6 ps earlier and the pulse 1 to 2 ps later (injpulse bench at the three corners). The injection bench at tt then reads a skew of -2.82 ps and a gain of 2.0 ps a code.
