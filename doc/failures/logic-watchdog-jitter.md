# logic: reference watchdog tripped by jitter

The watchdog counts ``div`` cycles in which a synchronised toggle of the
reference does not change. With the toggle changing at the reference's own
rate, ``div`` sampled it close to its edges, and with the logic testbench's
0.3 ns of jitter on ``div`` a running reference now and then looked stopped
and set lost_lock.

Fix: the toggle changes at a quarter of the reference's rate, so every change
lies well clear of the ``div`` edges that sample it. A stopped reference still
sets lost_lock within 13 ``div`` cycles in the logic testbench.
