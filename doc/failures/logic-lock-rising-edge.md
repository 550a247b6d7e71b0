# logic: div sampled at the rising reference edge

After the divider is reloaded on the falling reference edge (design review
C4), its first edge comes about four ring cycles later, which at N = 8 puts
every ``div`` edge 0.5 to 0.8 ns before the next rising reference edge. The
lock detector first sampled ``div`` on the rising edge, and in the logic
testbench's sweep of the div delay it never locked with 1 ns added, where the
edge straddles the sampling edge.

Fix: the lock detector samples ``div`` on the falling reference edge, 7.3 to
9.5 ns from the ``div`` edge at N = 5 and 8, and the sweep from 0 to 8 ns at
N = 8 and 0 to 4 ns at N = 5 holds lock without a false lost_lock.
