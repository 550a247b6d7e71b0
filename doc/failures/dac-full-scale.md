# idac: full scale too low for the rail-limited ring

On the new operating point the ring's frequency rises only slowly with current above about 350 uA, because its rising edges are set by the rail. With the rail held at the table's value for each corner, code 4095 (682 uA) gave 464.7 MHz at ss and 125 C, 476.6 MHz at tt and 479.5 MHz at ff and -40 C, so range_high would have failed at ss_hot.

The DAC's input diode now has 48 units instead of 60, which raises the unit current by a quarter to 0.2083 uA and the full scale to 853 uA. The idac bench at ss_hot at -40 and 125 C read 852.5 and 851.9 uA at code 4095 with a worst step of 0.098%. In the tuning bench at ss_hot code 4095 runs at 472.3 MHz. 400 MHz now lies at code 1606 at tt.
