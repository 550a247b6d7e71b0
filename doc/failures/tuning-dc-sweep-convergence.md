# tuning: DC sweep of the idac into the ring diode stalls

The first DC transfer swept one code source through all 4096 codes with the
idac feeding the ring's tail diode. Up to about code 2860 every point converged
from the last one. Above it nearly every point fell back to gmin stepping and
some to the transient operating point, and the sweep had not finished after
15 minutes at tt. Holding the ring by its rail did not help. The idac alone
into a fixed voltage converged at once up to 0.5 V and stalled above it, while
the diode alone on a swept current always converged. The diode sits at about
0.51 V at code 2860 at tt, so the stall follows the idac's output voltage.

Fix: the idac is swept into three fixed voltages at or below 0.5 V, the diode
is swept on its own, and each code's current is taken where its interpolated
output curve meets the diode curve. Codes whose diode voltage lies above the
highest hold are extrapolated linearly, and the bench prints how many there are
and by how much. The stall itself was not traced to a device. It marks the
range where the output cells lose headroom, which the DAC's own bench should
look at.
