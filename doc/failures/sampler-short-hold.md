# sampler: one switch and a short hold still moved the ring

A sampling switch on each ring node with a hold window of 325 to 460 ps, and the sense
amplifier behind it, replaced the sense amplifier on the nodes. The free-running ring at tt
still ran 10 to 31 ps short in the cycle that held the sampling edge (0.4 to 1.3%), because all
eight nodes lost their hold node at the same moment, the ring ran faster for the whole window,
and the charge that came back when the switches closed did not undo the earlier switching of the
next stages. A stand-in switch that connected a second hold node during the window brought a
stale voltage of its own.

Fix: two hold nodes a ring node, used in turn. One holds for a whole reference cycle while the
other tracks, so each node always carries one closed switch and one hold node, and the node that
closes again holds the last sample, taken on the same crossing in lock. The injection bench at
ss_hot then read a load step of 0.08%.
