# tuning: a free run hung in the transient operating point

In a sign-off run of this release the tuning bench at tt stopped at its 30-minute limit. Its free run at code 1651 started the whole deck from nothing, Newton, gmin stepping and source stepping all failed, and ngspice went on to its transient operating point, which has no bound. The other benches of the deck start every run from the nodesets of one stepped start point and set the transient fallback off, and so did not meet it.

The tuning bench now solves the same start point at code 1606 and runs every code from its nodesets by Newton alone, and a run that Newton does not start is run again with gmin and source stepping and the transient fallback off, as in the other benches.
