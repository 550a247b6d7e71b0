# ring: the wider ring and the crossing-sensing buffer were not adopted

A ring with wider main and latch devices (main PMOS 4 um, main NMOS 3 um, latch NMOS 0.6 um) and an
output buffer that senses the p/n crossing with a PMOS pair brought the ring bench's phase spacing
from 33.4 ps to 19.2 ps (mean plus three standard deviations of 30 samples at tt). The notes on
the sampler dummies, the matching current, the long tails and the crossing detector describe the
steps.

The ring needed 0.40 mA for 400 MHz instead of about 0.25 mA. With the threshold-referenced DAC
current, 400 MHz then lay at code 3647 at ss_hot and code 4095 reached only 456 MHz there (row
range_high), the whole netlist's operating point fell to the transient fallback at some codes at
tt, and the injection switch of 2 um lost lock at ss_hot. The ring and buffer of the earlier
release were kept, and phase_spacing stays open. The netlists are not kept in the project.
