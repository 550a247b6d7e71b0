# ring: phases out of order at the top level

The first wiring drove each stage's p output from the previous p node, with the twist at stage 0 taking p0 from n3. That ring oscillates, but its phases run p0, n1, p2, n3, n0, p1, n2, p3, whereas the top level numbers clk_out0 to clk_out7 as p0 to p3 and then n0 to n3 in steps of 45 degrees.

Each stage now takes its p input from the previous n node and its n input from the previous p node, and stage 0 takes p0 from p3 and n0 from n3. This is the same circuit with p1/n1 and p3/n3 renamed, so frequency and current did not change, and p0 to p3 followed by n0 to n3 now lag one another by 45 degrees.
