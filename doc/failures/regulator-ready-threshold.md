# regulator: ready held high down to 0.67 V

The first ready compared a copy of the amplifier's tap-side current with a fixed fraction of the tail current. With long input devices the pairs have a wide linear range, and the imbalance reached the threshold only when vreg had fallen to 0.67 V, 25% below target.

R1 now has a small lower part that puts a node 17 mV above the tap at the target, and a separate PMOS comparator holds that node against the average of the two replica voltages. ready now falls 4.7 to 5.8% below target.
