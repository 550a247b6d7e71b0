# rail table: the cold, slow ring at its ceiling on the tt code's current

With every stage carrying the same sampler, the ring runs faster on the same current, and 400 MHz at tt and 27 C on the regulator's rail now needs code 1606 (334.6 uA) instead of the 355.6 uA of the first table. At ss, 1.14 V and -40 C the ring on that current reaches 400 MHz only at a rail of 0.990 V, where it sits at its ceiling and moves by 0.036% a millivolt (row rail_sensitivity). A first run at 330.6 uA found no rail at all: the ring topped out near 398 MHz at about 1.03 V and then slowed again.

The loop does not run there on the tt code. The search at 27 C puts ss on code 1823 to 1894 (380 to 395 uA), and the tempco bench at the ss corner holds 386.9 MHz at -40 C on that code. The margin of the cold, slow ring above 400 MHz stays small at any current near the design point, as the estimate of 335 uA at least in the architecture says. Lowering the whole rail by a few millivolts would raise the design current, but it costs the same fraction of the top frequency at ss and 125 C, where range_high has about 0.5% left.
