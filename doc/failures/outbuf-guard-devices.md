# outbuf: guard devices keep vdd off the ring nodes but break the supply bench

The pull-down drains of the level shifter swing to vdd, so the Miller part of their gate load on the ring node follows vdd. An NMOS guard device was placed between each pull-down and its shifter node with its gate on `vreg`, so the pull-down drain stays below vreg minus a threshold. The version run on the benches had pull-downs w=1u l=0.26u, guards w=1u l=0.26u and keepers w=0.4u l=0.5u, with the output chain unchanged.

| figure | committed buffer | with guards | run |
|---|---|---|---|
| node load at ff, -40 C, 1.14 and 1.26 V | 6.98, 7.16 fF | 5.89, 5.88 fF | outbuf bench at a 0.74 V swing, ngspice on the kit's ff models |
| node load at tt | 6.75 fF | 5.99 fF | outbuf bench, tt |
| delay sigma, four samples at tt | 4.21 ps | 4.45 ps | outbuf bench, tt, `--samples 4` |
| rising and falling delay at tt | 282, 584 ps | 347, 748 ps | outbuf bench, tt |
| supply drift at ff_cold | 1.600% | 1.257% | supply bench, ff_cold |
| supply drift at tt and ss_hot | 0.42%, 0.52% | no value | supply bench, tt and ss_hot |
| f4095 and speed margin at ss_hot | 473.96 MHz, 50% | 479.21 MHz, 23.75% | divider bench, ss_hot |
| f4095 and speed margin at ff_cold | 519.82 MHz, 171% | 534.34 MHz, 46.25% | divider bench, ff_cold |
| fmin, fmax and 400 MHz code at tt | 218.1 MHz, 506.3 MHz, 1615.7 | 215.13 MHz, 516.04 MHz, 1544.4 | tuning bench, tt |
| range rows at ss_hot | 154.8 MHz, 472.7 MHz | no value | tuning bench, ss_hot |
| phase spacing at tt, mean plus 3 sigma of 27 of 30 samples | 42.4 ps | 39.76 ps | ring bench, tt, `--samples 30` |

Every run is a schematic run of `signoff sim -j 1 signoff/ring_multiplier.toml BENCH` at the corner named, with the guarded buffer in place. The committed buffer's figures come from the same benches on the unchanged netlist (supply at ff_cold and the divider rerun alongside, the rest from the release's runs).

The load no longer follows vdd and is 0.76 fF lighter, so the ring runs about 2% faster at code 4095 and needs a 4.4% lower code for 400 MHz at tt. The supply drift at ff_cold improves by a little more than the outbuf's share in the split by block, partly because the lighter load moves the 400 MHz code there from 1436 to 1341, and still misses 1%. The guard adds series resistance to every shifter transition, and the falling edge, which waits for the keeper to overcome a pull-down still held by the slowly falling input, comes 164 ps later. That cuts the divider's speed margin from 50% to 23.75% at ss_hot and from 171% to 46.25% at ff_cold. At tt and ss_hot the supply bench found no operating point at 1.14 V, and the tuning bench found none for its first point at ss_hot, so those rows could not be measured. At ss_hot source stepping stalled with the bandgap's nodes still moving at 0.77 V of supply. A guard at l=0.13u converged at that point, but it spread the delay by 5.78 ps and its load fell by 0.22 fF from 1.14 to 1.26 V.

Not adopted. The committed buffer stays until the supply bench can settle the guarded netlist at every corner, and the drift is fixed in the bias first (see the note on the supply drift).
