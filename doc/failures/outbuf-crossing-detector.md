# outbuf: first crossing detectors slow or stuck

The first crossing detector was a PMOS pair with an NMOS mirror load, and its output node followed the inverting input. The edge that the output chain uses then depended on the diode node discharging through its own device, and the output came 818 ps after the crossing. Four mismatch samples on the top level's loads gave spacing errors of 26 to 34 ps.

A cross-coupled NMOS load (w=0.4u l=0.5u) in place of the mirror held its state, because each latch device sank the whole tail current at 0.27 V. With weaker latch devices (w=0.3u l=1u) and w=4u pair devices it switched, but 538 ps after the crossing, and the heavier pair slowed the ring to 280 MHz at 0.25 mA.

The mirror load was kept, with the pair inputs swapped so that the output chain takes the edge in which the mirror turns on. A breakdown with mismatch in one device group at a time (outbuf bench, 16 samples) then showed the mirror at w=1u l=0.26u giving 7.2 ps of the 8.4 ps sigma. The mirror was made w=1u l=1u, which lowers its gm against the pair, and the pair was widened, which brought the sigma to about 4 ps.
