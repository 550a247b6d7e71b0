# bandgap: 43 uA drawn while disabled

With en low a PMOS pulled the mirror gate to vdd, but it only reached 1.01 V. Current flowed from that node backwards through the input transistor on the output side into the common source, then through the other input transistor into the load diode, and the load mirror sank 22 uA from the output. The supply current while disabled was 43 uA.

An NMOS foot switched by en now opens the sources of the amplifier load and the driver. The disabled supply current is 8 nA.
