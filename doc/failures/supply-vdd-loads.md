# supply drift: the ring follows vdd at ff and -40 C

On the new operating point the supply bench gave 0.43% at tt and 0.51% at ss_hot, but 1.60% at ff_cold against 1%: at code 1439 the ring ran 405.55, 400.45 and 399.13 MHz at 1.14, 1.20 and 1.26 V while `vreg` moved only 1.6 mV (0.7385 to 0.7369 V), which is worth about 0.55% at 0.34%/mV. The rest comes from blocks that sit on vdd and load the ring nodes, most likely the output buffers' input devices, whose drains swing to vdd, and the samplers' input pairs. The split between them has not been run.

Not fixed. A cascode between the buffer input device and its drain, or a buffer supply taken from the rail, would remove the vdd term from the ring's load.
