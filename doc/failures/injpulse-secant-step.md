# Secant step stopped the ring at ss_hot

The first ss_hot run of the injection bench printed a skew of 1095 ps. The ring gives 524 MHz at 0.4 mA and 486 MHz at 0.305 mA at ss_hot, because its stages run out of headroom at high current. The secant through these two points stepped to 0.087 mA, where the ring did not oscillate, and the remaining steps ended at 404 MHz, 1% off, so the ring never locked.

Each secant step is now held within 0.7 to 1.4 times the last current. The second run reached 400 MHz within 18 ppm and gave a skew of 6.5 ps.
