# regulator: line figure of 902 mV from operating points

The first bench found line regulation from two operating points at 1.14 and 1.26 V after the start-up transient. Each operating point restarts from no solution, and one of them landed the self-biased bandgap in a wrong state, which gave a line figure of 902 mV.

The bench now steps the supply and the load inside one transient that starts from 0 V, and it averages vreg over a window after each step.
