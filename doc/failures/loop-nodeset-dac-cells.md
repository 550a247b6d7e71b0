# Start point nodesets inside the DAC

With the start point (code 1600) given as `.nodeset` on every node, the second
characterisation run at tt (code 1514) did not converge by Newton: the DAC's
bias node rose to 2.1 V and a bandgap node to 25 V. Thermometer cells 23 and 24
are on at code 1600 and off at code 1514, and their guessed node voltages sent
the shared cascode bias away.

Fix: the DAC's internal nodes are left out of the nodesets. Newton finds them
from the DAC lines and the bias, and the run converges in a few iterations.
