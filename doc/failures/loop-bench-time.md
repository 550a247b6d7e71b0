# loop: bench over its time limit on the new operating point

With two more samplers and a slower machine, the whole loop on transistors took 29.6 minutes at tt in a sign-off run with eight benches side by side (characterisation 546 s, a 0.8 us loop run of 21232 time points in 20.5 minutes) and 22.9 minutes at ss_hot, and its ff_cold run did not finish within 30 minutes. Cut to 0.7 us, it still did not finish within 30 minutes at tt or ff_cold in the next sign-off run (loop run 15.2 minutes and 22.8 in all at ss_hot). A free run of 68 ns at tt takes 122 s, 100 s of it loading the PSP models of 697 transistors, so no solver option saves much: a relative tolerance of 2e-3 saved 13% and moved the frequency by 0.05%, Gear integration and a 100 ps step limit were slower.

Fix: the specification's two runs. Ten reference cycles on transistors from the preset with a 200 ps phase error give the count, the sign of the corrections, the spur and the power; a settling run with a behavioural ring, fitted at the same corner to the bench's own free runs and to those ten cycles, gives the lock and the code offset over 40 cycles (loop page). Every free run of the deck now measures the reference cycle from 22 ns, after 20 ns of rail settling, where the rail had settled within 0.1 mV at the three corners, instead of from 42 ns.
