# supply: no operating point at 1.14 V

The first supply bench solved every condition's operating point from scratch.
At tt, 27 C and vdd 1.14 V (code 1490) Newton, dynamic gmin stepping, true gmin
stepping and source stepping all failed on the whole deck, and ngspice went on
to its transient operating point, which has no iteration bound. The run was
still in it after 3 minutes and was stopped. The same deck at 1.20 V converged.

Fix: each bench first solves the corner's own point (the header as signoff
wrote it), which the other top-level benches also solve, and every moved
condition then starts from the node voltages of the condition before it as
`.nodeset`. The ring nodes and latches keep their `.ic` preset, and the DAC
lines and cells are left out of the guess because they follow the code. Every
run has itl1 = 200, itl2 = 100 and the transient operating point turned off
(`optran` with a step of 0), so a point that still does not converge stops the
bench within a few minutes with the run's name. At tt the 1.14 V point then
converged in about 4 s.
