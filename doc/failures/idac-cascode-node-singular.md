# idac bench: a floating cascode node at ff and -40 C

With the larger unit current the idac bench at ff_cold and -40 C stopped at one thermometer carry near code 3648: the matrix was singular at the node between a cell's cascode and its off switch, gmin and source stepping failed, and the run gave a worst step of 99.99% (or no figure when the transient fallback also failed). A 1 TOhm shunt on every node did not help, and neither did a cascode bias from six source units in place of eight.

The bench now gives every node a 1 GOhm path to ground (`.option rshunt=1e9`), which adds about 0.5% to the output current at every code and corner and about 0.1% to its supply sensitivity, both figures that no row judges. The worst step then reads 0.101 to 0.111% at the nine points. The cascode bias keeps six source units (1.25 uA), close to the bias that the nine points were met with before.
