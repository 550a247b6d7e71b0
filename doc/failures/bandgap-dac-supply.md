# bandgap: DAC current follows the supply

The threshold-referenced ``ibias_dac`` moves by 1.1% between 1.14 and
1.26 V in the ``bandgap`` bench at tt (11.246 and 11.374 uA), against 0.08%
for the zero-TC mirror it replaced and a DAC share of 0.3% in the supply
budget. The ``supply`` bench still meets its 1% row for the whole ring
multiplier (0.41% at tt, 0.95% at ss_hot, 0.53% at ff_cold), but with little
margin at ss_hot.

Three changes were each tried alone in the ``bandgap`` bench and none was
kept, because none brought the figure under 0.9%: the PMOS pair of the loop
at w=8u l=4u (0.94%), the follower ``xvm2`` at w=40u l=1u (1.03%), and the
output cascode ``xcdac`` at l=2u (1.09%). The ``intat`` output moves by 2.2%
over the same range, so part of the cause may lie in what the two outputs
share rather than in the new loop. Not fixed.
