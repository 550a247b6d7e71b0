# divider: out of speed at ff and 125 C on the real rail

With the ring taken from the whole netlist, the divider bench at ff and 125 C
(a crossing that CI's corners leave out) reads f4095 = 1271.7 MHz with vreg at
1.042 V in the measuring window. The divider and out[0] path stops at
1129.3 MHz (fails at 1159.8 MHz, N = 5 and 9 alike), so the speed margin is
-11.2% against the 20% that divider_speed asks for. The load release sweep runs
at f4095 and gave no div edge at all in any of its eight runs.

Cause: the regulator loses regulation when fast and hot and lets vreg rise
towards vdd, and the ring at code 4095 follows it. The same rail at tt gives
0.906 V and 653.3 MHz. The divider itself was not changed.

Fix: not in the divider. The rail must stay regulated at ff and 125 C, or the
DAC's full scale must be limited there, before the divider's rating can hold.
The case is kept as a run of the divider bench (`--corner ff_cold --at temp=125`).
