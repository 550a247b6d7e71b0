# Free-running frequency taken over part of a reference cycle

With the new sampling instant the lock runs still settled about 190 ps away from it, with the stage-0 crossing well ahead of the injection pulse. The ring period was 2442 ps while ``ref`` was low and 2517 ps while it was high, because the samplers load the ring nodes differently while they reset and while they evaluate. The free runs measured the frequency from 12 to 30 ns with the reference edge at 14 ns, which weighted the two halves 8 to 10. The ring tuned that way gained about 170 ps in every reference cycle of the lock run, and the injection could only take that out with a large static phase offset.

The frequency is now taken over eight periods from the first reference edge, which spans one whole reference cycle, and the secant runs one more step. The frequency error in the last free run is 20 ppm and the lock settles within 0.2 ps a cycle. The bench's initial state was also changed to the ring's present phase order (p0 to p3 in phase at the start), since a lock run from the old state drifted by about 10 ps a cycle and did not settle.
