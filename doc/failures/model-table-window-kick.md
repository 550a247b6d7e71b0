# model: ring table without the samplers' kick

The model bench's frequency table reads each static code over 10 to 22 ns,
which ends before the first sampling edge after the rail has settled. At tt
the code 1606 read 401.885 MHz there, against 399.947 MHz over a whole
reference cycle in the loop bench. The ring cycle that holds the sampling edge
is 87 ps longer than the three before it (the samplers' load in that phase and
their clock's kick), once a reference cycle, and a table without it puts the
model's 400 MHz code about 0.4% of frequency too low.

Fix: the bench measures that extra time in its free run at the 400 MHz code
and scales every table frequency by 1 - 87 ps x 50 MHz, which gives 400.13 MHz
at code 1606. The kick is taken as the same time at every code.
