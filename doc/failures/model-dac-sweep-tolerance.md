# model bench: DAC cell sweep stopped short

The model bench reads the DAC's offset, binary LSB and thermometer cell from one
DC sweep of five codes (0, 0, 63, 4032, 4095) and checks that the cells add up
to code 4095 within one binary LSB. It used the tuning bench's relative
tolerance of 1e-5. After the regulator was fitted again to the extracted ring,
the sweep at tt read 840.856 uA at code 4032 and 853.154 uA at code 4095, so
the cells summed to 0.82 uA (four LSB) more than code 4095 and the bench
stopped (``signoff sim -j 1 signoff/ring_multiplier.toml model --corner tt``).
Each point of this sweep jumps by up to 3969 codes, and Newton stops on the
relative tolerance well before the cells settle. The same deck at 1e-7 read
840.411 and 853.608 uA, which agree within 0.07 uA.

Fix: the DAC sweep of the model bench runs at a relative tolerance of 1e-7.
