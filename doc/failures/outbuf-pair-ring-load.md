# outbuf: a wider input pair moved the ring's current

With the mirrored crossing detector and a w=2u l=0.26u PMOS pair, the ring bench at tt (rail held at 0.8009 V, no mismatch, schematic) needed 508.7 uA for 400 MHz instead of 331 uA with the level shifter. With w=1u it needed 302.6 uA.

At the 0.80 V operating point the ring's frequency goes only as about the 0.33 power of its current, because the rail sets most of its speed, so a few femtofarads more on each node move the current by tens of percent. Each node carries the inp of one buffer and the inn of another, so the pair's gate area counts twice. A pair of w=1.3u l=0.26u, slightly more gate area than the level shifter's pull-down (w=1u l=0.26u), put the ring back near 355 uA (338 to 367 uA over the six mismatch samples run). Any input stage of the buffer must keep roughly that gate area on each ring node.
