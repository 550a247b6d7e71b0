# Regulator amplifier gain limited by the NMOS output resistance

The first symmetrical OTA used plain NMOS mirrors (w=2u l=2u, then w=4u l=4u)
for the output sink. Operating points at tt gave an amplifier gain of about
60, a systematic offset of 3 to 5 mV at the tap and 11 mV of vreg between
0.4 and 2 mA. The NMOS gds at 10 to 20 uA was 2 to 3 uS even at l=4u, so the
longer device did not help.

Fix: the output sink is cascoded (xcas), and the branch that copies db into
the PMOS mirror gets a matching cascode (xcasm), so both mirrors see the same
drain voltage and their errors cancel. Loop gain went to about 60 dB and the
load figure to 1.1 to 2.7 mV at tt (regulator bench, schematic).
