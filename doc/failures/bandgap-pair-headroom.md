# bandgap: input pair out of saturation at 125 C

With the core mirror at w=2u l=2u, the mirror gate sat near 0.6 V and the amplifier's NMOS load was sized to match it. At 125 C the taps fall to 0.27 V, so the pair's common source fell to 0.72 V and the pair kept only 0.1 V across it. The pair left saturation and the amplifier settled with 7.5 mV between the taps, which put 17 mV between the emitter nodes and moved the output current by 4%.

The mirror devices were narrowed to w=1u l=2u, which lowers the gate to about 0.47 V, and the load was resized to the same voltage. The offset at 125 C fell below 1 mV.
