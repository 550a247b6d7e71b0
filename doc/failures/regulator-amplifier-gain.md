# regulator: line regulation over budget with short input devices

With input pairs of l=1u and loads of l=2u, the amplifier output moved by 128 mV over the supply range while its gain was about 25, so the tap moved by 4.7 mV and vreg by 3.2 mV from 1.14 to 1.26 V, over the 3 mV line budget.

The pairs are now l=2u and the loads l=4u. The gain rose to about 40 and the line figure fell to 1.1 mV.
