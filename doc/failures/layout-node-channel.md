# ring layout: node channel with shields

The first drawing of the ring routed the eight nodes on a channel of 17 Metal3
tracks between the NMOS and PMOS rows, a vss shield beside every node track and
three Metal2 stubs a node that crossed the whole channel. Every node was alike,
but each carried 20.8 fF of wiring (16.1 fF once the track pitch was tightened)
against the 5 fF estimate that the ring was designed on. On the drawn ring bench
at tt (``signoff sim -j 1 signoff/ring.toml ring --corner tt --samples 0`` on
the drawing of 92f279e, extracted layout) the ring ran at 256.5 MHz on the
0.355 mA that gives 428 MHz on the schematic, a ratio of 0.60, and the bench's
search for 400 MHz left the DAC's range at 1.26 mA.

Fix: the channel and its shields were dropped. The stages are folded (0, 3, 1, 2),
each half stacks its PMOS straight above its NMOS with a shared drain column, and
each node has one track of equal length on its own row over the devices, with
Metal3 and Metal4 alternating so that tracks on one metal are 1.4 um apart. The
extraction gives 5.01 to 5.11 fF a node.
