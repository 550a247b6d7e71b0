# jitter: bench stopped at its time-out in the sign-off run

In the sign-off run of 0d1f27b (`.ci/run` on a clean clone) the jitter bench at tt was stopped at its 20-minute time-out, so random_jitter got no value. Its kick run alone took 13 minutes beside the other runs of the sign-off check, where the whole bench took 10.8 minutes in a run by itself (jitter page). The Makefile runs the models configuration on all eight cores and the drawn ring's configuration on two more, so while both are busy ten runs share eight cores, and the machine ran slower than in earlier sign-off runs (the loop bench's runs took 29 to 34 minutes a corner against 23 to 27 in the run before).

Fixed in the configuration. The bench's time-out is 30 minutes, the limit of a bench a corner. In the next sign-off run (639df7a) it finished in 17.9 minutes with 8.27 ps. The kick run's 10 ps step is kept (failure note on the kick run's time step); a shorter bench needs fewer or shorter kick runs, which was not tried.
