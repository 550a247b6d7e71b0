# bandgap: measure results read as figures

The first bandgap bench used meas for the ready time and the averages. signoff reads every line of the form name = number, so it reported ready_time, ibias, intat and supply as figures, and it ignored the echoed lines that carried the bench name as a prefix.

The benches now linearize the transient onto a 1 ns grid and take averages and maxima with let, so the only lines with an equals sign are the figures, printed as a bare name (ready_us = 0.889).
