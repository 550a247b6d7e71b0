# sampler: the switched-hold detector was not adopted

A timing detector with two sampling switches and hold nodes on each ring node, used in turn by a
toggle, removed the samplers' load step (load_step_pct 0.08% at ss_hot in the injection bench,
against 0.12%) and brought the loop's reference spur to -36.2 dBc at tt, where the samplers on the
ring nodes give -31.9 dBc. Its failures on the way are in the notes on the short hold, the tail
kick, the toggle gap, the crossing flip-flop on stage 2, the cell extraction and the tick tracking.

It was not adopted, because two rows that the present samplers meet were missed with it. On the
ring of this release the injection bench read a skew of -5.75 ps at tt, -18.1 ps at ss_hot and
+0.5 ps at ff_cold, so injection_skew failed at ss_hot, and the lock crossing moved only 0.4 to
4 ps a code, so the loop at tt settled 2.64 LSB from its target and held no cycle in lock (row
lock_typical). With the wider ring below, the injection bench lost lock at ss_hot after two
cycles.

Cause: the sampling instant follows the middle of the injection pulse through gate delays, but
part of the offset between them is set by the ring and the hold node's lag, which do not scale
with the gates, and the strong injection switch leaves the detector only a few picoseconds a
code. The netlists are not kept in the project.
