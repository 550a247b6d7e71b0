# Sampler latches at their metastable point

The operating point of the loop deck left both sampler latches free. At tt the
first characterisation run settled with `early` and its complement both at
0.636 V, and the preset run with `crossing` there, so each run started from a
different, path-dependent latch state and the stepping that found it was slow.

Fix: `early` and `crossing` are held at 0 V by `.ic` in every run, together
with the ring preset. The latch complement then settles at the supply, and the
first sclk edge overwrites both decisions.
