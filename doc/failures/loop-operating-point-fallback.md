# Loop bench operating point without a bound

The loop bench left every operating point to ngspice's default search. After
Newton, gmin stepping and source stepping, ngspice 45 goes on to a transient
operating point, which simulates the whole deck for 10 us and has no iteration
bound. At about 25 ms a time point such a transient takes hours. At ff_cold the
second characterisation run never came out of its operating point and the bench
ran into its 60-minute limit. At tt the same run needed true gmin stepping and
then source stepping, and its latch states depended on the path they took.

Fix: the transient operating point is turned off in every run (`optran` with a
step of 0). Only the start point may use gmin and source stepping. Every later
run starts from the start point's node voltages as `.nodeset` and must converge
by Newton alone, so a bad start fails within seconds with the run's name and
log. With itl2 at 50 the start point at ff_cold failed in source stepping after
about a minute, and with itl1 at 200 and itl2 at 100 it converges in 43 s.
