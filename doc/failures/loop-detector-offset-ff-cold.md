# loop: the detector sends the code away from its target at ff_cold

In the first run of the two-run loop bench at ff_cold, the ten transistor cycles started at code 1448, 2.1 LSB above the free-running target of 1445.9, and injection held stage 0 10 to 11 ps after the sampling instant. The early sampler therefore read late in every cycle, and the tracking logic moved the code up to 1449, away from the target, so the bench counts no lock. At ss_hot the same run held the crossing 15.9 ps early at 0.7 LSB above the target and the settling run walked the code to 3.3 LSB below it.

Cause: the sampling instant is placed open-loop, by the replica in the pulse generator, and the sampler decides inside the injection pulse, after the switch has removed most of the error, so a few picoseconds of skew decide the code, at 1.4 to 3.8 ps a code (design review R19). The injection bench, which interpolates to the exact target, reads 6.1 ps of skew at ff_cold.

Fix: not made in this release; the timing detector is the next repair (design review R19), and lock_corners and code_offset stay on the pending list.
