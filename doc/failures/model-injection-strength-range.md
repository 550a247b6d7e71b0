# model: injection strength above 1 refused

The model's parameter check accepted `inj_beta` only from 0 to 1. A loop bench
run at ff_cold on the schematic measured a strength of 1.011 from its two pulse
runs, because a pulse can overcorrect a little at the fast corner. The model
then stopped at time 0 on "inj_beta must lie in 0 to 1", the comparison run
gave no cycles and model_agreement was left without a value. The netlists of
this branch give 0.973 at ff_cold
(`signoff sim -j 1 signoff/ring_multiplier.toml loop --corner ff_cold`,
schematic, agree_pct 3.16%), so the refusal does not show there.

A pulse leaves 1 - beta of the error, e[k+1] = (1 - beta) e[k], so the error
shrinks for every strength between 0 and 2, and a strength a little above 1
only changes the sign of the remainder.

Fix: the model accepts 0 < inj_beta < 2. A strength of 0 (no injection) or of
2 and above (no convergence) still stops the run, and the parameter tests hold
a case for each and one at 1.011 that must run.
