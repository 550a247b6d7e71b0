# supply: rail line regulation at ss_hot and ff_cold

The supply bench gave 0.51% at tt but 2.76% at ss_hot and 2.72% at ff_cold
against the specification's 1%. The rail moves by 6.1 mV at tt, 19 mV at
ss_hot (0.935 to 0.954 V) and 21 mV at ff_cold (0.842 to 0.863 V) over 1.14 to
1.26 V. At ss_hot a copy of the 1.26 V deck with vreg held at its 1.14 V value
runs only 0.15% faster than the 1.14 V run, while the DAC current rises by
0.9%, so the spread there is the regulator's line regulation and not the DAC.
At ff_cold the frequency falls as the rail rises, and that split has not
been run.

Fix: not made here, because it lies in the regulator (line regulation within
about 3 mV at every corner and temperature). The row stays pending.
