# logic: the first search window after reset

The model bench at ss_hot, with its parameters from the corner's own
transistor runs, gave no lock at N = 8 from any of its four seeds. The search
kept the top bit at code 2048, where the ring ran at 407.6 MHz, 1.9% fast, and
then walked every later bit down to 2049, so it ended at code 2048, outside
injection's 0.67% lock range, and the ring beat against the reference. The
divider is held until the search starts, so the div domain's reset
synchroniser is released only in the first window, which costs its count two
div edges: at code 2048 the window returned 32 edges where 33 mean fast. The
later windows, with the div domain running, decided correctly. At tt and
ff_cold the first trial ran 6% and 10% fast, so the lost edges did not change
its decision.

Fix: the search runs its first window once more at the same trial and drops
the first result. The model's cold starts at N = 5, 8 and 9 from four seeds
then lock at all three corners, 14.1 to 22.3 us, about 0.8 us later than
before at tt and ff_cold.
