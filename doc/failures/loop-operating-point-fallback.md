# Loop bench operating point without a bound

The loop bench left ngspice its default search for every operating point:
Newton, then dynamic and true gmin stepping, then source stepping, and last the
transient operating point that ngspice 45 runs when all stepping fails (a 10 us
transient of the whole deck by default, with the ring kicked). At about 25 ms a
time point that fallback alone takes hours, and nothing else stopped the search.
At ff_cold the second characterisation run never came out of its operating
point and the bench ran into its 60-minute limit. At tt the same run needed true
gmin stepping and then source stepping, and its result depended on which path
the stepping took.

Fix: the transient operating point is turned off in every run (`optran` with a
step of 0). Only the start point may use gmin and source stepping, bounded by
itl1 and itl2. Every later run starts from the start point's node voltages as
`.nodeset` and must converge by Newton alone within itl1 iterations, so a bad
start fails in seconds with the run's name and log.
