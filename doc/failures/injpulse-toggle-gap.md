# injpulse: both hold nodes open at each swap

The toggle that hands the sampling over from one hold node to the other first had weak keepers
for its rising side. q rose about 70 ps after qb fell, so at each swap both switches of a ring
node were open for 80 to 90 ps, long enough to move the ring by a few picoseconds.

Fix: the slave's outputs are driven both ways by clocked inverters, and the inverter after each
output rises slowly and falls fast, so that the switch that closes catches up with the one that
opens. The injpulse bench at tt reads a swap gap of -7 ps (the closing switch 7 ps early).
