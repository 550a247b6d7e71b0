# outbuf: mirror-loaded crossing detector too slow to use

A crossing detector was tried in place of the level shifter: a PMOS pair (w=2u l=0.26u) on a PMOS tail with its gate on vss, an NMOS mirror load (w=1u l=1u), and the pair drain on the inp side driving the committed inverter chain. In a probe deck with the outbuf bench's ring-like edges at a 0.80 V swing (tt, schematic), its output rose 487 ps after the input crossing against 312 ps for the level shifter.

The sense node rose to 1.1 V, within a few tens of millivolts of the tail node, because nothing limited its swing, and the mirror had to pull it from there down to the inverter's threshold with about 40 uA. The next attempt put diode loads on both pair drains and built the output from mirrored copies of the two currents, which drive the sense node both ways (see the note on crossing-detector mismatch).
