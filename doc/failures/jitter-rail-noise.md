# jitter: rail noise sets random jitter at three times the limit

The jitter bench at tt on the schematic (`signoff sim -j 1 signoff/ring_multiplier.toml jitter --corner tt`) gives 25.85 ps rms in band against the 8 ps of random_jitter, a model estimate. The regulator's rail carries 0.896 mV rms over the band and the ring moves 0.301%/mV with it, which gives 25.56 ps. The DAC and its bias give 3.05 ps and the ring's own devices 2.39 ps.

Not fixed. The budget allows 5 ps for the rail, so the rail's noise in the band must come down about five times at the same sensitivity, and the DAC's part must lose a little to stay within its 3 ps. Both are changes to the regulator and the DAC's bias, outside the budget.

With the feed-forward capacitor across R1 the rail carries 0.305 mV rms over the band, and the bench at tt gave 6.97 ps, 6.19 ps of it from the rail (run at commit 62ed25e). With the ring-following injection pulse the strength falls from 1.11 to 1.00, the cycle's error grows, and the bench gives 8.27 ps, 7.42 ps of it from the rail, 0.27 ps over the row. The rail's part still lies 2.4 ps above its 5 ps, so the rail needs about another 1.5 times less noise.
