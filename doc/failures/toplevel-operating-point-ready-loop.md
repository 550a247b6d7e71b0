# Top level: no operating point at tt with the ready boost and the starved injection path

With the regulator's start-up boost and the injection pulse's starved path in the netlist, every top-level bench stopped at tt with "no operating point at tt within the iteration limits", while ss_hot and ff_cold still ran. The supply bench failed on its first point (`op_27c_1p20v`, no nodesets), the divider deck failed in its only operating point, and the later runs of the supply bench failed Newton from the start point's nodesets with NaN on every node.

Two causes were found on copies of the supply and divider decks at tt (27 C, 1.14 and 1.20 V, operating point only):

| deck | nodesets | readyb held | ladder | result |
|---|---|---|---|---|
| `op_27c_1p20v` | none | no | Newton, gmin, source | fails, source stepping stalls at vdd 0.95 V in the bandgap's start-up inverter |
| `op_27c_1p20v` | none | yes | Newton, gmin, source | converges by dynamic gmin stepping in 6 s |
| `op_27c_1p20v` | every node of its own solution but readyb and the DAC | no | Newton | fails |
| `op_27c_1p20v` | the same | yes | Newton | converges in 4 s |
| `vdd_1p14` | start point's, without the DAC | no | Newton | fails (NaN) |
| `vdd_1p14` | the same, with the DAC's `nmirror`, `pcas` and `dsrc` | no | Newton | converges in 4 s |
| `vdd_1p14` | every node, the DAC cells too | no | Newton | converges in 3 s |
| divider at code 4095 | none | no | Newton, gmin, source | fails, singular at `xdut.xidac.tcas45` |
| divider at code 4095 | none | yes | Newton, gmin, source | converges by dynamic gmin stepping in 8 s |

The first cause is the regulator's ready chain. `readyb` gates the boost, which pulls the tap down and so raises `vreg`, which raises `mark` and turns the comparator and `readyb` back. This loop has the gain of the comparator, its gain stage and two logic gates, and Newton and gmin stepping cycled round it. Its settled state (`readyb` at 0.2 uV, boost off) is the same at every corner where the rail is up. The second cause is the DAC. Its bias nodes were left out of the nodesets together with the cells, and free bias nodes let Newton leave the start point even when every other node was given exactly. The same runs were not reliable in the other direction either: a hold of `readyb` that rescued one deck made another fail, so no single setting was taken as the fix.

Fix, in `benches/toplevel.py`: the nodesets of the start point keep the DAC's bias nodes and leave out only the nodes of its cells, which follow the code. A run whose stepping fails is rescued once. Its operating point is solved with `readyb` held at 0 V and the DAC's bias nodes added from the rawfile next to its nodeset file, and the run is then repeated by Newton from every node of that point, first free and then, if Newton fails, with `readyb` held. The free run gives exactly the free operating point, and a held run differs from it by the 0.2 uV on `readyb`. `benches/divider.sp` holds `readyb` at 0 V in its operating point. The loop and tempco benches, which solve their own start points, keep the DAC's bias nodes in their nodesets the same way; the loop run in the table below was made before that change.

The NaN itself is the end of a diverged Newton run, not a fault of one device. The resistors' models warn of a voltage out of range on the way.

With the fix, `signoff sim -j 1 signoff/ring_multiplier.toml BENCH --corner CORNER` gave:

| bench | corner | rescued runs | result |
|---|---|---|---|
| supply | tt | `op_27c_1p20v`, `vdd_1p14` | drift 0.423% (1.14, 1.20, 1.26 V: 401.00, 399.75, 399.31 MHz), 215 s |
| supply | ss_hot | none | drift 0.530%, 170 s |
| divider | tt | (held in the deck) | speed margin 105.08%, no load errors, 179 s |
| divider | ss_hot | (held in the deck) | speed margin 50%, no load errors, 176 s |
| divider | ff_cold | (held in the deck) | speed margin 171%, no load errors, 269 s |
| tuning | tt | `start` | 218.47 to 505.97 MHz, step 0.1085%, 320 s |
| model | tt | `start` | lock 20.225 us, tracking bandwidth 0.6836 MHz, 285 s |
| injection | tt | `start` | skew 0.54 ps, load step 1.2288% (open row sampler_load_step), 482 s |
| loop | tt | `free_second`, `aperture` (five trials) | lock 35 cycles, code offset 0.61 LSB, power 1.865 mW, spur -27.34 dBc (open row reference_spur), 17.4 minutes |

No run of the supply bench at ss_hot needed the rescue, so its decks are those of the unchanged bench. The divider's margins at ss_hot and ff_cold are those of the datasheet (50 and 171%).

The loop bench keeps its own start point, which still leaves every DAC node out of its nodesets, so its aperture trials reach the rescue only after Newton and the stepping ladder have failed. Each such run costs about a minute more, and the bench stayed within its 30 minutes at tt.
