# rail table: no 400 MHz at ss and -40 C on the tt code's current

With every stage carrying the same sampler, the ring runs faster on the same current, and 400 MHz at tt and 27 C on the regulator's rail now needs code 1606 (334.6 uA) instead of the 355.6 uA of the first table. At ss, 1.14 V and -40 C the ring on that current tops out near 398 MHz at a rail of about 1.03 V and then slows again, so the rail bench finds no rail for 400 MHz there (row rail_table).

The loop itself does not run there on the tt code: the search at 27 C puts ss on code 1823 to 1894 (380 to 395 uA), and the tempco bench at the ss corner holds 386.9 MHz at -40 C on that code. The margin of the cold, slow ring above 400 MHz is small at any current near the design point, as the architecture's estimate of 335 uA at least says. Lowering the whole rail by a few millivolts would raise the design current, but it costs the same fraction of the top frequency at ss and 125 C, where range_high has about 0.5% left.
