# Behavioural loop: injection too weak to hold the preset error

With an injection conductance of 1 mS the behavioural loop lost lock from its preset. The ring, 2 LSB fast (0.083%), drifted about 10 ps further from the injection every reference cycle and slipped half a period within 30 cycles, because a pulse on stage 0 alone corrects little of the phase held in the other three stages.

The conductance was raised to 3 mS, and the sampler delay was measured again at that strength, since the no-correction instant moves with it. The loop now holds lock on both crossings, but the model's lock range stays near 0.25%, so it says nothing about the transistor ring's.
