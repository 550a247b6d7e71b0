# tempco: no operating point after a 98 K step

At ss_hot the tempco bench solves the corner's own point (125 C, 1.14 V) and
then the search condition at 27 C. With the 125 C node voltages as `.nodeset`,
the 27 C point failed Newton, both kinds of gmin stepping and source stepping
within the iteration limits, so the bench stopped after 55 s with no figure.
The DAC's cascode bias resistor also ran past its model's voltage range in
that run.

Fix: a moved condition is reached in steps of at most 25 K and 30 mV, each
started from the point before it. At ss and 1.14 V the steps 100, 76, 51 and
27 C converged by Newton in 4 to 5 s each.
