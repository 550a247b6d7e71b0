# bandgap: ready rose before any current flowed

The first start-up pulled the mirror gate down directly, and ready was taken from a copy of the mirror current. The kick itself turned the copy on, so ready rose and the kick released while the output current was still 15 nA, and the core took 2.6 us after enable to settle.

The kick now lifts the amplifier output through an NMOS follower, so the core current flows before the copy trips, and ready rises with 1.5 uA already in the output. During a supply ramp ready can still pulse once while vdd is below about 1.05 V, which is listed as a limitation in the design page.
