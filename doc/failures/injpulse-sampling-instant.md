# Sampling instant placed by the clock edge instead of the decision

The first injection bench measured the stage-0 crossing in lock against the rising ``sclk`` edge and found 3.3 ps. The sampler decides about 70 ps after that edge on its own bench, 31 ps of it in its internal clock inverter, so the early/late decision looked at the ring about 65 ps after the no-correction instant. The tracking loop settles where that decision flips, so the ring would have carried a static phase error of about 65 ps, worth a reference spur of about -32 dBc against the -35 dBc limit.

The bench now finds the aperture of the early sampler on the free-running ring by bisection on the reference delay and takes the skew from the falling ``sclk`` edge plus that aperture. The sampler lost its clock inverter and fires on the falling edge of the replica NAND, which now drives ``sclk`` directly and is four times the main NAND to carry both sampler clocks. The skew is -5.9 ps at tt with an aperture of 80 ps on the ring.
