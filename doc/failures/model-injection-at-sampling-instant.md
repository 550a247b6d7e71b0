# model: injection strength read at the sampling instant

The model bench first took the injection strength from the stage-0 crossing
nearest the sampling instant of the pulse's own cycle, as the loop bench reads
its phase error. At tt and code 1597 a crossing placed 150 ps late came out at
+15.4 ps, but one placed 150 ps early came out at -151.3 ps, a strength of 0.44
and a no-correction point 153 ps early. The sampling instant lies about 31 ps
into the 100 ps pulse, so an early crossing has already passed when the switch
closes, and the correction only shows on the ring's next crossings.

Fix: the bench now reads the shift of the ring's phase across the pulse, the
crossings up to two periods after the pulse against the free run's, less the
difference that the reference shift alone leaves before the pulse. At tt this
gives a strength of 0.900 and a no-correction point 0.55 ps after the sampling
instant, against 0.52 ps in the injection bench's locked runs.
