# tracking: acquisition ended by the phase step

With the tracking step held to 1/32 LSB after acquisition (design review C5),
the loop bench's settling run at tt counted no lock: its decisions stayed
one-sided over the held cycles. After the 200 ps phase step the decision was
late for three cycles and early from then on, so acquisition, which ended at
the first change of sign, handed over at code 1609.4 and the code walked the
last 1.4 LSB to its target at 1/32 LSB a cycle, which takes longer than the
run's 40 cycles. The behavioural loop test failed its check of both
decisions in the last cycles for the same reason.

Fix: acquisition at 1/8 LSB ends at the second change of sign, because the
phase error that injection starts from can flip the decision once before the
frequency error shows. The settling run at tt then holds the last 33 of 40
cycles (0.73 LSB above the target), and the behavioural loop locks on both
crossings.
