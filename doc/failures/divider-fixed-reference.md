# divider: speed judged against a fixed 700 MHz

The divider bench took 700 MHz as the ring's frequency at code 4095 and started its frequency search there. The ring has since moved, so the margin no longer described the real path. At ss_hot the search passed only at its first point and printed a margin of 0%, which is a grid edge rather than a measurement.

The bench now runs the idac at code 4095 into the ring with the top-level node loads, and takes f4095 from that run. The search starts at 1.2 times f4095 and can step down as well as up, so every result lies between a passing and a failing frequency. At tt the ring runs at 630 MHz at code 4095 and the path passes at 1005 MHz.
