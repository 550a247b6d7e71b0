Tracking integrator
===================

Design
------

The tracking integrator keeps the ring's free-running frequency at N times the
reference while injection holds its phase. It is clocked by the rising edge of
``ref`` and steps a code with 12 integer and 10 fractional bits. Only the
integer part is decoded for the current DAC, so the fraction acts as a slow
accumulator that trades bandwidth for a small limit cycle.

Each enabled cycle the code moves by one step, down when the ring is fast and
up when it is slow. The direction comes from the two samplers, which both
return 1 when their positive input is above the negative one at ``sclk``:

* ``early`` samples p0/n0 and is 1 when the stage-0 crossing came before
  ``sclk`` on the crossing that injection normally holds.
* ``crossing`` samples p2/n2, which sits at a full-swing extreme at that
  instant, and tells which of the two crossings of stage 0 the ring is held on.

The signed decision is ``fast = (early XOR crossing) == FAST_XOR``. The module
parameter ``FAST_XOR`` (default 1) is the only place that fixes this polarity.
If the transistor ring turns out wired the other way, it must be changed there
and nowhere else.

The code saturates at 0 and at 4095 plus the full fraction, so the integer
output never wraps.

The logic is synthesisable SystemVerilog in ``rtl/``:

============== ====================================================
file           content
============== ====================================================
tracker.sv     integrator, acquisition control, saturation
dac_decode.sv  code into active-low thermometer and binary lines
loop_logic.sv  tracker plus decode with one input and packed outputs
============== ====================================================

Ports of ``tracker``
~~~~~~~~~~~~~~~~~~~~

============ ===== ===== ==================================================
port         dir   width description
============ ===== ===== ==================================================
clk          in    1     reference clock, rising edge
rst_n        in    1     asynchronous reset, active low, clears the code
early        in    1     first sampler (p0/n0)
crossing     in    1     second sampler (p2/n2)
enable       in    1     integrates while high
freeze       in    1     holds the code and the acquisition state
gain         in    3     register gain g, used after acquisition
load         in    1     loads load_code with a zero fraction (synchronous)
load_code    in    12    search result or preset
code         out   12    integer part of the code
============ ===== ===== ==================================================

Priority is ``rst_n``, then ``load``, then ``enable``, then ``freeze``.

Register gain
-------------

After acquisition a step is 2^-(g+3) LSB for a register gain g of 2 or more,
which is 2^(7-g) in fractional units. Gains 0 and 1 track at the step of
gain 2, so no tracking step exceeds 1/32 LSB. A sign-only detector slews the
code at its step size, so a small frequency step of 1 to 2 LSB is followed at
that rate, and at 1/8 LSB a cycle the tracking bandwidth reached 1.4 MHz
against the 1 MHz limit (design review, case C5). At 400 MHz one LSB is about
0.042% of the frequency (code 2400).

===== ============ ================= ===============
gain  step (LSB)   fractional units  cycles per LSB
===== ============ ================= ===============
0     1/32         32                32
1     1/32         32                32
2     1/32         32                32
3     1/64         16                64
4     1/128        8                 128
5     1/256        4                 256
6     1/512        2                 512
7     1/1024       1                 1024
===== ============ ================= ===============

Acquisition steps 1/8 LSB (128 fractional units, eight cycles an LSB)
whatever the register holds. It ends on the second enabled cycle whose
decision differs from the previous one, and from the next cycle on the
tracking step of the table applies. The phase error that injection starts
from can flip the decision once before the frequency error shows: in the loop
bench's settling run at tt the decision was late for three cycles after the
200 ps step and early from then on, and with acquisition ending at that first
change the code walked the last 1.4 LSB to its target at 1/32 LSB a cycle and
did not reach it within the run's 40 cycles. Reset, ``load`` and a low ``enable`` all
restart acquisition, so a search result or a preset is always pulled in at
the fastest rate.

Timing
------

Everything runs in the ``ref`` domain. The samplers fire on ``sclk``, a short
delay after the rising reference edge, and hold their outputs until the next
``sclk``. The integrator registers them on the following rising edge of
``ref``, so a decision acts one reference cycle after it was sampled and
``early`` and ``crossing`` have nearly a whole cycle of setup. The code
reaches the DAC lines after the register's clock-to-output and the decode.
While ``load`` is held, ``loop_logic`` passes ``load_code`` straight to the
decode, so a preset reaches the DAC before the reference clock runs. The
decode is combinational from the register, so its lines can glitch during
a carry. Each glitch lasts a gate delay, while the ring averages the DAC
current over its own 2.5 ns period.

DAC decode
----------

The idac cells conduct while their line is low, so both outputs are active
low.

========== ===== ====================================================
output     width rule
========== ===== ====================================================
therm_n[k] 63    low for k < code[11:6] (each cell is 64 units)
bin_n[j]   6     low when code[j] is 1 (cell j is 2^j units)
========== ===== ====================================================

Co-simulation
-------------

In the loop deck the logic runs inside ngspice through the XSPICE ``d_cosim``
model with Verilator. ``make -C rtl`` builds ``build/rtl/loop_logic.so`` from
the project root with ``ngspice vlnggen``. ``make -C rtl test`` runs the Icarus
testbench, and ``make -C rtl lint`` runs Verilator's lint.

``loop_logic`` has one 22-bit input, ``din`` = {ref, rst_n, enable, freeze,
early, crossing, gain[2:0], load, load_code[11:0]}. Its 81 output bits
{therm_n[62:0], bin_n[5:0], code[11:0]} (code is the value the DAC gets) are split into three 27-bit words
(``dout_high``, ``dout_middle``, ``dout_low``). The shim that ngspice compiles
around the model handles at most 32 bits a port, and Verilator declares ports
grouped by storage size, so all three words are kept in one size class. The
Makefile checks the generated port order. The first pin of each ``d_cosim``
vector is the most significant bit of the first port.

``benches/logic_cosim.inc`` holds the bridges and the ``d_cosim`` instance. It
is placed at the top level of a deck, which drives these analog nodes:

============================ ============================================
node                         meaning
============================ ============================================
ref                          reference clock
early, crossing              sampler outputs
gain0 to gain2               register gain, static
load_code0 to load_code11    preset code, static, taken while load is high
============================ ============================================

The include makes ``rst_n`` and ``load`` itself, from two parameters that the
deck must define. ``rst_n`` rises at ``logic_release``, which must be above 0.
``load`` is high from the start and falls at ``logic_load_end``, so the preset
is taken on every rising ``ref`` edge before that time. ``enable`` is tied
high and ``freeze`` low. The include drives ``therm_n0`` to ``therm_n62`` and
``bin_n0`` to ``bin_n5`` for the idac, and ``code0`` to ``code11`` for
observation. Every output leaves a ``dac_bridge`` with 50 ps edges and reaches
its node through 1 kOhm. All thresholds are vdd/2. The tracker's ``load`` is
kept off the net name ``load``, which the divider uses.

============ ====================== =======
element      parameter              value
============ ====================== =======
adc_bridge   rise_delay, fall_delay 10 ps
d_cosim      delay                  1 ps
dac_bridge   t_rise, t_fall         50 ps
============ ====================== =======

The output delay of ``d_cosim`` is kept at 1 ps because the bridges hold their
reset state until the first evaluation, so every picosecond of it is a glitch
of the DAC to full scale at the start of a run, which leaves the off cells'
internal nodes to recover for tens of nanoseconds. The logic's own
clock-to-output delay is not modelled, and the ring averages the DAC current
over its period.

The model is loaded from ``./loop_logic.so``, which must be a link in the
folder where ngspice runs, to ``build/rtl/loop_logic.so``. A path given
through a ``.param`` is lowered in case by ngspice, which breaks any folder
name with capitals, and deck benches run in their own folder, so a fixed
relative path from the run folder is the portable choice. Note that a library
that fails to load does not stop ngspice. It prints ``d_cosim failed to load
simulation binary`` and the outputs stay at 0, which turns every DAC cell on.
Every runner must treat that line as a failure.

Behavioural loop
----------------

``tests/cases/loop_behavioural.sp`` closes the loop around the real logic with
behavioural analog blocks. The ring has four differential stages, crossed at
stage 0, whose nodes are charged by B-sources scaled by the DAC current, so
its frequency is proportional to that current. The DAC sums the decoded lines
into a 1 kOhm diode load. The injection switch is a conductance of 3 mS times
the pulse level across p0/n0, and the samplers are comparators latched by
``sclk`` in ``d_dff`` models. The reference is 50 MHz and the target is
400 MHz (N = 8) at code 2400. The run starts from code 2402 with the ring
200 ps late at the first injection, at gain 0, for 1 us.

``tests/run_behavioural_loop.sh`` builds the logic, runs the deck as it is
and once more with the ring started half a period later, which puts the other
crossing of stage 0 on the injection. It exits non-zero unless, in both runs,
the first code change is towards 2400, both decisions occur in the last 15
cycles, the final code is within 2 LSB of 2400, the sampled phase error stays
within 50 ps over the last 10 cycles and the ring runs at 400 MHz within
0.05% over them. Each run takes about 30 s.

The table gives the two runs of ``tests/run_behavioural_loop.sh`` with the
tracking step limited to 1/32 LSB, behavioural analog blocks and the logic in
``d_cosim``.

================================ ================ ================
result                           nominal          other crossing
================================ ================ ================
crossing held                    1                0
initial phase error              200 ps           201 ps
first code change                2402 to 2401     2402 to 2401
code first at 2400               cycle 13         cycle 13
end of acquisition               cycle 22         cycle 22
final code                       2399             2399
frequency at the end             399.986 MHz      399.987 MHz
sampled phase error, last cycles -0.4 to 4.8 ps   -0.4 to 4.8 ps
================================ ================ ================

Both runs pass the script's checks. After acquisition the code alternates
between 2399 and 2400 in a limit cycle of eight reference cycles, because the
sampled error takes one to two cycles to follow each change of the integer
code. The behavioural injection holds a frequency error of only about 0.25%,
because a run with ``FAST_XOR`` inverted lost lock once the code had walked
from 2402 to 2406. It is therefore no model of the transistor ring's lock
range.

The ring capacitance puts 400 MHz at code 2400 with the deck's 5 ps step, and
the sampler delay is the no-correction instant found with the code held at
2400. Both must be found again if the step or the injection conductance
changes.

Testbench
---------

``tests/rtl/tracker_tb.sv`` checks the tracker and the decode in Icarus with
105 self-checking comparisons and ends with a ``passed, failed`` line. It
covers reset with no unknown output, load with a cleared fraction, the
direction for both values of ``crossing``, the acquisition step of 1/8 LSB
until the second sign change and the tracking step after it at every gain
(1/32 LSB at gains 0 to 2),
freeze and enable, saturation at both rails, the carry after eight steps,
reload while tracking, and the decoded lines at codes 0, 63, 64, 2400, 4032
and 4095.
