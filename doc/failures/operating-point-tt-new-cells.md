# whole netlist: no operating point at tt with the quieted regulator and the ring-following pulse

The quieted regulator (10 pF across R1, a 2.5 pF Miller capacitor, a 16/1 um input pair, ready from a copy of the divider and a 10 uA start-up switch, with a 0 V source inside the cell for the loop-gain bench) and the injection pulse whose width follows a copy of half a ring tail were each built and measured on their own, and then run together in a sign-off run (`.ci/run` on a clean clone of 81bb2d0). At ss_hot and ff_cold every bench ran. At tt every bench that solves the whole netlist (tuning, tempco, supply, injection, loop, model, jitter and divider) stopped with no operating point, so no row that holds the ring had a figure at tt, and the fault dac_bias_mirror_short could not be judged.

The later runs of a bench take the start point's node voltages as nodesets and must converge by Newton alone, with one fallback to gmin and source stepping. With the new cells Newton returned NaN on every node even from the run's own converged operating point written at full precision, and the source stepping of the fallback then stalled with vdd near 0.95 V in the bandgap, whose `sense` node swung between iterations. The supply bench at tt failed the same way with only the regulator new, with only the pulse new, and with the netlists of d89ba26 plus nothing but the regulator's 0 V source, while d89ba26 itself passed (supply bench at tt on scratch copies). A transient operating point converged but left the rail 4 mV from its settled value, because the new regulator settles through R1 C = 0.72 us. The operating point at tt sits at the edge of convergence, and any change to the netlist can tip it.

Not fixed in this release. Both cells were taken back out, so the netlists are those of d89ba26, and their designs stay in the history at 81bb2d0 with the figures in the design review (rows R22 and R25). The start point needs a method that converges whatever the cells are, before either cell comes back.
