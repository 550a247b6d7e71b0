# ring: frequency set by the switches instead of the tails

The first sizing gave each tail 50 uA and used w=2u l=0.26u main PMOS and w=1u l=0.26u main NMOS. The ring ran at 205 MHz at iosc = 0.40 mA. Doubling and then quadrupling the tail current raised it only to 280 and 397 MHz, and at the larger tails the frequency moved from 397 to 343 MHz when iosc fell from 0.40 to 0.167 mA. The main devices, not the tails, were setting the edge rates, so the frequency did not follow the DAC current.

The main PMOS and NMOS were moved to minimum length (w=3u and w=2u), which lets the tail set the falling edge and leaves a short rising edge. The tails were then scaled back until 0.40 mA gives 400 MHz. The ring now runs at 182, 401 and 484 MHz at 0.167, 0.40 and 0.65 mA.
