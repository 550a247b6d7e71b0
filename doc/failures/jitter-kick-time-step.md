# jitter: kick run too coarse for the quieted regulator's rail

With the regulator of the feed-forward capacitor, ready copy divider and start-up boost, the jitter bench at tt (`signoff sim -j 1 signoff/ring_multiplier.toml jitter --corner tt`) stopped at its linearity check. The negative kick at phase 0.653 read -0.027 ps/fC against its partner's -4.517 at 0.647, a departure of 34.6% of the ISF's peak, and the fit's residual was 0.117 ps rms.

The kick deck of that run was rerun in a scratch folder with one change at a time:

| Change to the kick deck | Largest departure | Fit residual |
|---|---|---|
| none | 34.6% | 0.117 ps |
| `vreg` held at 0.8012 V by an ideal source | 1.9% | 0.055 ps |
| kicks and steps 100 ns later | 24.2% | 0.130 ps |
| largest time step 10 ps instead of 50 ps | 2.0% | 0.051 ps |
| `reltol=1e-4`, largest step 50 ps | 2.3% | 0.051 ps |

The rail stayed within 0.04 mV of 801.19 mV from 20 ns on and `readyb` stayed at 0 V, so neither a settling tail after the ring's start nor the boost switch was the cause, and the kicks were linear once the time grid was fine. The ring's current puts a ripple of about 0.3 mV peak to peak on `vreg` at eight times its frequency (3.2 GHz). The shared 50 ps step gave it about six points a cycle, and the breakpoints of every kick moved that grid against the ripple, so the rail's numerical error moved the crossings after some kicks. The 16.0% with the boost switch held off and the 19.0% of an earlier build were not rerun at the finer step.

The two finer runs give every kick's sensitivity within 0.33 ps/fC of each other (2.5% of the peak), while the ideal rail moves some kicks by up to 1.36 ps/fC, so the rail's part in the ISF is real and the deck keeps the regulator.

Fixed in the bench. The kick run takes a largest step of 10 ps, about 250 steps a cycle. The bench then gave a departure of 2.0% and a residual of 0.051 ps rms at tt, and its wall time rose from 3.8 to 9.7 minutes.
