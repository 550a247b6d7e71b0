# divider: charge sharing in the flop input stages

The first counter placed the clock PMOS of every TSPC input stage at vdd, above the pull-up network. The nodes inside the network then stayed at vdd while ``clk_n`` was high, and when ``last`` fell after the load cycle, its PMOS turned on and shared that charge onto ``x``. At N = 5 and 700 MHz (tt), ``x`` of bit 0 rose from 0 to 0.55 V during the evaluation phase, the second stage discharged slowly, and the counter went from state 5 to state 3.

The clock PMOS now sits next to ``x`` in every input stage, so the network's internal nodes cannot reach ``x`` while ``clk_n`` is high. The count runs 5, 4, 3, 2, 1 and the bench passes.
