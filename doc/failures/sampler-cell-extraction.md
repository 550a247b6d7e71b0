# sampler: subcircuits outside the cell were dropped from the bench netlists

signoff writes each cell and the subcircuits it instantiates into the netlist that the benches
include, and leaves out the rest of the file. The sampler loads on stages 1 to 3 and the crossing
flip-flop, written as separate subcircuits in the sampler's file and instantiated from the level
above, were missing in the injpulse bench (unknown subcircuit).

Fix: the sampler cell is the whole timing detector. It instantiates the stage-0 sampler, the three
loads and the flip-flop, so all of them travel with it.
