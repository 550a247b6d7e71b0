# ring: longer tails made the ring follow every node load

To halve the tails' current mismatch, the tails were given four times their area at twice the length (w=17.2u l=4u) and the diode was scaled with them. At the same W/L the ring then ran at 620 MHz at 0.40 mA instead of 400 MHz, because the shorter tails had been partly out of saturation and carried less than their ratio. With the diode doubled (m=8) 400 MHz came back at 0.347 mA.

The nominal spacing error rose from 2.2 to 13.9 ps on the top level's loads, alternating from stage to stage. The ring was now starved enough that its stage delay followed the extra load of the sampler inputs on stages 0 and 2 in proportion. On a copy of the top level with full samplers as dummies, five mismatch samples gave 6.6 to 15.0 ps, no better than before.

The tails were left at w=8.6u l=2u. The change is worth trying again once every ring node carries the same load at the top level.
