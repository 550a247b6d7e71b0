# Sampler with an NMOS input pair

The first sampler was a StrongARM with an NMOS input pair. With the ring nodes crossing near 0.45 V the pair sat below threshold (about 2.3 uA per um of width at a gate-source voltage of 0.45 V at tt, against 0.5 V threshold), so the internal nodes took about 1.5 ns to discharge and the decision was not ready 2.5 ns after the clock edge. A slow integration phase also spreads the sampling instant over hundreds of picoseconds, which the early/late decision cannot afford.

The input pair was changed to PMOS, with the tail, the regeneration pair and the resets mirrored, and the SR latch changed from NAND to NOR because the outputs now reset low. The pair then has about 0.75 V of source-gate drive (38 uA per um at 0.75 V) and the decision settles about 0.45 ns after the clock edge with a 10 mV input.
