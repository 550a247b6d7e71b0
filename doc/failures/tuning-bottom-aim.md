# tuning: the bottom of the band aimed at a ring too slow to measure

The tuning bench first runs code 4095 and a code that would give 204 MHz if the frequency followed the current, and then aims again with the power law between its nearest two runs. On the new operating point the exponent between code 4095 and the middle of the range is about 0.2, so the second aim at ss_hot asked for code 95, where the ring was too slow for one reference cycle and the run failed ("the edges do not span the window").

The aim now takes an exponent of at least 0.5, which is what the ring follows below its knee, and the second run at ss_hot landed on code 480 (154.7 MHz).
