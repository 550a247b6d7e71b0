# free runs: the frequency of one reference cycle depends on where the sampler kick lands

In the free runs of a sign-off run, the frequency over the reference cycle from 22 ns and over the one from 42 ns differed by 14 to 187 ppm at tt, up to 1212 ppm at ss_hot and up to 2235 ppm at ff_cold, with the rail settled within 0.05 mV in both. Once in every reference cycle one ring period is longer, by about 88 ps at tt (2552 against 2464 ps), when the sampler clock fires. The ring is not locked in a free run, so that kick lands at another phase of the ring cycle in each reference cycle, and the phase it costs depends on where it lands.

A one-cycle free run therefore places the target code within a few codes at ss_hot and ff_cold, where a code is about 0.02%. In lock the kick always lands at the same phase, so the code the loop settles at can differ from a free-run target by that much. The kick itself is the samplers' load step (row sampler_load_step, 1.37% at tt against 0.12%), which the timing detector's redesign is to remove; until then the loop's code offset at ss_hot and ff_cold carries this uncertainty.
