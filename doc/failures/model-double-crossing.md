# model: a correction back across the crossing just passed

With the parameters that the model bench measured at tt, the model's cold
start reached no lock within 5000 reference cycles at N = 8 for seeds 1 and 4
and at N = 9 for seeds 3 and 4, although the code settled into its limit cycle
between 1604 and 1605 with both decisions. The lock detector's count of one
div edge a reference cycle failed every 16 to 17 cycles. The measured
no-correction point lies 0.55 ps after the sampling instant, so in lock the
rising crossing of stage 0 sits just before the instant at which the model
applies the correction, and a correction that moved the phase back across it
gave stage 0 a second rising and falling edge, which the divider counted. The
tt defaults, with the point 0.52 ps before the instant, never showed it.

Fix: the model's stage-0 output now steps only at the next crossing ahead of
the last one it gave, so a phase moved back waits for that crossing again.
The 12 cold starts at tt and ff_cold (N = 5, 8 and 9, seeds 1 to 4) then lock
in 13.2 to 19.7 us.
