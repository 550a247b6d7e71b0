# supply drift: the ring follows vdd at ff and -40 C

On the new operating point the supply bench gave 0.43% at tt and 0.51% at ss_hot, but 1.60% at ff_cold against 1%: at code 1436 the ring ran 404.96, 399.90 and 398.56 MHz at 1.14, 1.20 and 1.26 V while `vreg` moved only 1.6 mV (0.7385 to 0.7369 V).

The drift was split by block with `signoff sim -j 1 signoff/ring_multiplier.toml supply --corner ff_cold` on copies of the project in which the vdd pins of some blocks in `analog/ring_multiplier.spice` were tied to an ideal 1.20 V source (schematic, code 1436 in every row).

| blocks on a fixed 1.20 V | 1.14 V (MHz) | 1.26 V (MHz) | vreg at 1.14 and 1.26 V | drift |
|---|---|---|---|---|
| none | 404.96 | 398.56 | 0.7385, 0.7369 V | 1.600% |
| the eight outbufs | 404.37 | 398.88 | 0.7385, 0.7369 V | 1.374% |
| injpulse, the four samplers and the divider | 405.15 | 398.45 | 0.7385, 0.7369 V | 1.677% |
| idac | 405.09 | 398.43 | 0.7385, 0.7369 V | 1.665% |
| bandgap | 406.03 | 392.85 | 0.7417, 0.7319 V | 3.296% |
| regulator | 398.84 | 405.01 | 0.7339, 0.7419 V | 1.544% |
| bandgap and regulator | 400.15 | 399.75 | 0.7372, 0.7370 V | 0.102% |
| every block | 400.00 | 399.83 | 0.7372, 0.7370 V | 0.044% |

Nearly all of the drift comes from the bias and the rail, not from the loads on the ring nodes. The regulator on its own lowers `vreg` by 9.8 mV from 1.14 to 1.26 V and the bandgap on its own raises it by 8.0 mV, so the two cancel in the rail. The frequency still falls because the bandgap's DAC bias follows vdd: in the operating points of the unchanged run the ring's tail diode (`iosc`) falls from 0.4136 to 0.4110 V between 1.14 and 1.26 V, so the DAC's current at a fixed code falls as vdd rises. The output buffers account for about 0.23 points and the other blocks on vdd move the frequency the other way.

Not fixed here. The supply rejection of the bandgap's DAC output sets the row, and the output buffers cannot bring it under 1% (see the note on the outbuf guard devices).
