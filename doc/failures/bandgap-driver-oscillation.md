# bandgap: core loop oscillated after the driver stage was added

The driver stage added a pole at the mirror gate, and the start-up transient showed a sustained oscillation of the mirror gate between 0.37 and 0.60 V. The amplifier output had no capacitance beyond the driver's gate.

A 2.4 pF MIM capacitor from the amplifier output to vss now sets the dominant pole. The start-up and enable transients settle without ringing.
