# logic: reference watchdog tripped by jitter

The watchdog that tells a stopped reference from a running one counted ``div``
cycles between reference edges seen through a synchroniser. With the logic
testbench's 0.3 ns of jitter on ``div``, a running reference now and then
looked stopped and set lost_lock.

Fix: the watchdog watches a toggle of the reference at a quarter of its rate,
so a reference edge is seen within a few ``div`` cycles whatever the jitter,
and a stopped reference still sets lost_lock within 13 ``div`` cycles in the
logic testbench.
