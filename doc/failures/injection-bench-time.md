# injection: bench over its time on the new operating point

One code now moves the ring by about 0.02%, no more than the noise of a one-cycle free run, so the search for two adjacent codes that bracket 400 MHz took up to five pairs. With the two extra samplers and eight benches side by side the injection bench at tt had not finished after 30 minutes.

The bracketing pair is now eight codes apart and the skew is interpolated between them, which also gives the detector's gain in ps a code, and each lock run holds four reference cycles instead of five. At ff_cold the first pair bracketed the target.
