# tuning: range with fast transistors and worst-case passives

The tuning bench ran only at tt, ss_hot and ff_cold, where the kit's passive
sections go with the transistors (wcs with ss, bcs with ff). With ff
transistors and the worst-case resistor, capacitor and bipolar sections the
ring does not reach the top of its band. The ``tuning_crossed`` bench (the
tuning bench on the opposite passive sections and wire scale, at -40 and
125 C) gave, in its sim run of this release:

| crossing | vreg | DAC at code 4095 | code 4095 | 400 MHz code |
|---|---|---|---|---|
| ff, wcs, 1.26 V, -40 C | 0.7118 V | 782.5 uA | 432.3 MHz | 3512.5 |
| ff, wcs, 1.26 V, 125 C | 0.6064 V | 789.0 uA | 396.7 MHz | none |

So N = 9 cannot be reached at -40 C, and at 125 C not even N = 8: the search
ends at code 4095 with cal_fail. The opposite crossing (ss, bcs) reaches
648.8 and 555.4 MHz at -40 and 125 C.

Cause, in two parts:

- The replicas of the regulator run on mirrors of the bandgap's current,
  which is set by its rppd resistors and is 18% lower with wcs than with bcs
  passives. Vs falls with it, and the rail with Vs. With the replica mirrors
  1.22 times wider in a working copy, so that they carry at wcs what they
  carry at bcs, the DC rail at the two ff crossings rose from 0.7118 and
  0.6064 V to 0.7421 and 0.6434 V, and code 4095 ran at 490.2 and 457.9 MHz.
  Every other term of the rail is a ratio of like resistors.
- At ff and 125 C the ring on its compensated rail is bound by the rail, not
  by its current: 3.8 times the current of code 1080 gives 1.29 times its
  frequency (308.5 MHz at code 1080, 357.2 MHz at 2106, 396.7 MHz at 4095).
  The DAC's full scale, which falls with the resistor section too, matters
  little there. `make ring-headroom` (README) puts the ring core on an ideal
  rail that holds 400 MHz at the design current of 334.6 uA and runs it at the
  DAC's code 4095 current on that rail: at ff, wcs and 125 C that is 0.6435 V
  and 462.1 MHz at 778 uA, 1.155 times 400 MHz, against 1.27 at tt and 27 C.
  So even a regulator that hit that rail exactly would leave the top below
  470 MHz. The temperature drift row lets the ring run at most 4% above
  400 MHz at the 27 C code, which caps the top near 1.16 times 416 MHz, about
  480 MHz, on a rail no more than about 10 mV above 0.6435 V. At ff, wcs and
  -40 C the same run gives 508.3 MHz on 0.7480 V, so there the miss is the
  regulator's 36 mV alone.

Tried, each in a working copy with `signoff sim -j 2 signoff/ring_multiplier.toml
tuning_crossed --corner ff_cold --at temp=-40,125`, with the free-running
window then still at 22 ns, so the runs at 125 C stopped on the rail's drift
and give the frequency of their code 4095 run:

1. DAC unit current 26% higher (38 diode units in place of 48): 988 and
   996 uA at code 4095 gave 449.9 and 409.5 MHz.
2. Ring tails and tail diode twice as wide (w=17.2u, diode m=8): 488.7 and
   452.7 MHz. The ring then runs faster on the same current everywhere, and
   the rail bench at 334.6 uA put the 400 MHz rail at 0.742 and 0.684 V at tt
   27 and 125 C and 0.654 and 0.588 V at ff 27 and 125 C, against 0.801,
   0.739, 0.701 and 0.633 V on the ring as it is: 45 to 59 mV lower, and below
   the 0.62 V floor of row rail_table at ff and 125 C. A regulator fitted to
   that table would take the rail, and the gain at the top, back down.
3. Both 2 and the wider replica mirrors: 562.0 and 530.6 MHz, with the same
   shift of the rail table as 2.
4. The rail follows the code: a sink of about iosc/600 from the regulator's
   tap, with a fixed source from ibias that cancels it near the design
   current (tuning_crossed at ff and tuning at tt, this time with the 42 ns
   window, stopped after their first free runs). Code 4095 at ff and wcs ran at 513.1 MHz at -40 C and 437.6 MHz
   at 125 C, where its rail rose only 23 mV, to 0.6294 V. At tt code 4095 ran
   at 577.9 MHz and the rail at code 1447 sat 16 mV below the regulator's
   0.803 V. Besides missing at 125 C, the rail follows a code step only
   through R1 and the 10 pF across it (0.72 us), a slow part of the DAC's gain
   that neither the tracking loop nor the model has.
5. Other ring sizes, each on its own ideal rail (`make ring-headroom` in
   working copies), top over 400 MHz at ff, wcs and 125 C: main NMOS 1.5 times
   wider 1.179, main PMOS 1.5 times wider 1.165, ring tails and diode of
   attempt 2 1.091, and ring tails 0.75 times as wide 1.238. The wider main
   devices load the ring, so at ss, wcs and -40 C no rail gives 400 MHz at
   334.6 uA (364.6 and 381.2 MHz at most). With the narrower tails no rail
   gives 400 MHz at -40 C at any process corner (261.7 to 343.1 MHz at most),
   nor at tt and 27 C.

None is kept. The ring's top at ff and 125 C over its 400 MHz frequency is set
by how far its design current lies above the knee where the ring stops
following its current, and a lower current that gives headroom there starves
it at -40 C. A mend needs a ring operating point whose top at ff and 125 C is
at least about 1.25 times 400 MHz with every corner still reaching 400 MHz at
-40 C, together with a regulator target that does not follow the resistor
section; the drawn ring is then drawn again, because the extracted ring is
20% faster still and already sits below the 0.62 V floor at ff and 125 C
(failure note on the extracted ring's rail table).

The bench itself needed two changes at the crossings. At ff, wcs and 125 C
the rail dips 27 mV as the ring starts at code 4095 and is back within 0.2 mV
only after about 26 ns, so the crossed runs measure over the reference cycle
from 42 ns. At ss, bcs and -40 C no operating point of the whole deck was
found at -40 or 27 C by gmin or source stepping, so a crossed corner whose
start fails is reached from its process corner's own temperature in the
tempco bench's 25 K steps.
