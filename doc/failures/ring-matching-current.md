# ring: matching sizes that the current cannot pay for

The main PMOS and NMOS were first given four times their area at the same W/L (w=6u l=0.26u and w=4u l=0.26u). The ring then ran below 150 MHz at 0.33 mA, because the longer main devices, not the tails, set the edges (the same fault as the first sizing). With the main devices back at minimum length and the main PMOS at w=6u, 400 MHz needed 0.516 mA, above the 0.4 mA that leaves the DAC's full scale enough range.

The main PMOS is now w=4u l=0.13u, the main NMOS w=3u l=0.13u and the latch devices are doubled in width, which needs 0.40 mA for 400 MHz on the top level's loads (ring bench, tt, schematic).
