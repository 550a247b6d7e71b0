Control logic (logic)
=====================

Design
------

The control logic in ``rtl/`` starts the ring multiplier, calibrates the ring
by a binary code search, enables injection, tracks the ring's frequency and
reports lock. It is synthesisable SystemVerilog with one module a file, and
its top level ``ring_multiplier_logic`` connects to the analog top level
``ring_multiplier`` pin for pin. Three clocks drive it: ``pclk`` for the APB
registers, ``ref_clk`` (the 50 MHz reference) for the sequencer, the search,
tracking and lock detection, and ``div`` for the search counter and the
reference watchdog. ``presetn`` is the only reset. It clears every flop
asynchronously and is released in each domain through its own two-flop
reset synchroniser.

======================== ===================== ============================================
file                     module                content
======================== ===================== ============================================
apb_registers.sv         apb_registers         APB slave, the seven registers
sequencer.sv             sequencer             start-up, bias timeout, state
code_search.sv           code_search           binary search over 12 bits
div_counter.sv           div_counter           div-domain edge counter and its handshake
tracker.sv               tracker               tracking integrator (tracking page)
dac_decode.sv            dac_decode            code into the DAC lines (tracking page)
lock_detector.sv         lock_detector         locked and lost_lock in the reference domain
ref_watchdog.sv          ref_watchdog          stopped reference, clocked by div
bit_sync.sv              bit_sync              two-flop synchroniser
reset_sync.sv            reset_sync            reset release synchroniser
handshake_sync.sv        handshake_sync        toggle handshake for multi-bit values
ring_multiplier_logic.sv ring_multiplier_logic top level, domain crossings, divider reload
======================== ===================== ============================================

Registers
---------

The APB slave answers every access without wait states (``pready`` is tied
high). An access to an address that is not in the table answers ``pslverr``
and reads 0.

====== ======== ======= ====== ===================================================
offset register bits    reset  description
====== ======== ======= ====== ===================================================
0x00   CTRL     0       0      enable, starts the sequence when written 1
0x00   CTRL     1       0      restart, writing 1 restarts the sequence, reads 0
0x00   CTRL     2       0      manual_code, the DAC takes CODE and the loop is off
0x04   RATIO    3:0     8      n, 5 to 9
0x08   TRIM     3:0     1000   ntat_trim of the bandgap
0x0C   TRACK    2:0     0      gain
0x0C   TRACK    4       0      freeze, holds the tracked code
0x10   CODE     11:0    0      reads the DAC code now, a write sets the manual code
0x14   STATUS   2:0     0      state (table below), read only
0x14   STATUS   3       0      locked, read only
0x14   STATUS   4       0      lost_lock, sticky, cleared by writing 1
0x14   STATUS   5       0      cal_fail, read only
0x14   STATUS   6       0      bias_timeout, read only
0x18   ID       31:0    -      0x524D0100
====== ======== ======= ====== ===================================================

A RATIO write whose whole word lies outside 5 to 9 answers ``pslverr`` and
changes nothing. An accepted RATIO write clears ``locked`` and restarts the
sequence, even when it writes the value already held, so that software can
rely on a fresh search after every write.

===== ======== ===============================================
state name     meaning
===== ======== ===============================================
0     OFF      enable low, ``en`` low, divider held
1     BIAS     ``en`` high, waiting for the two readies
2     SEARCH   code search, injection off
3     INJECT   injection on, settling, then the divider reload
4     TRACK    tracking integrator running, lock detector on
5     MANUAL   DAC at the CODE register, injection off
6     FAIL     cal_fail or bias_timeout, injection off
===== ======== ===============================================

Sequence
--------

Writing CTRL.enable = 1 takes the sequencer from OFF to BIAS, which raises
``en`` for the bandgap, the regulator, the DAC and the ring. The sequencer
waits for ``bg_ready`` and then for ``reg_ready``. Each ready is synchronised
into the reference domain and counts only after it has stayed high for 16
reference cycles (320 ns), and ``reg_ready`` is counted only while the
bandgap's ready still holds. The bandgap's ready pulses high for about
0.15 us while the supply ramps through its empty state (bandgap page), so
such a pulse cannot start the search. Once both readies count, they must
stay high for 256 more reference cycles (5.12 us) before the search, once
after each enable. The readies follow the rail, while the DAC's gate lines
bring its current within 0.1% only 3.6 to 5.2 us after ``en`` (idac page,
``dac_start`` bench), and a binary search cannot undo a bit decided on a weak
DAC. The count puts the search's first counted window 6.6 to 7.8 us after
``en``. If the readies have not held within 1000 reference
cycles (20 us) of entering BIAS, bias_timeout is set and the sequencer stops
in FAIL.

Once the settling count ends, the search runs (SEARCH). A search that ends without
cal_fail leads to INJECT, where ``inj_en`` rises and the divider runs freely
for 8 reference cycles while injection pulls the ring's phase in. The
divider is then reloaded for one reference cycle, from one falling reference
edge to the next, and tracking starts (TRACK). ``load`` is driven by a flop
on the falling reference edge in every state, and it is high in OFF and BIAS,
so the divider is held until the search.

Clearing CTRL.enable returns the sequencer to OFF from any state. CTRL.restart
and an accepted RATIO write return it to BIAS, which clears cal_fail and
bias_timeout, and with the readies still high the search starts again 16
cycles later, without a second settling count. A ready that falls clears the
count, so the next start waits for it again. Setting CTRL.manual_code moves it to MANUAL after BIAS or from
SEARCH, INJECT and TRACK. Clearing it starts a new search.

Code search
-----------

The search decides the 12 code bits from the most significant one, each over
a window of W = 32 reference cycles with injection off. For each bit the
trial code is the result so far with that bit set. The divider is held for 2
reference cycles while the ring settles at the trial code and is released on
the following falling reference edge. The count of ``div`` edges starts at the
release and closes at the rising reference edge W + 1/2 cycles later. The
trial is fast when that count is at least W + 1, and the bit is kept only
when the trial is slow.

The divider gives its first edge about four ring cycles after the release and
then one every N cycles (divider page), so at exactly N times the reference
the 33rd edge comes about 32 + 4/N reference cycles after the release. The
window of 32.5 cycles therefore places the decision about (4/N - 1/2)/32 from
the target. In the testbench runs before the first window was repeated, the search ended at 251.67, 399.39
and 448.94 MHz for N = 5, 8 and 9, that is +0.67%, -0.15% and -0.24%. The
window's granularity of half a reference cycle cannot remove the offset at
N = 5, which lies close to the model's injection lock range of 0.7%. A delay
of ``div`` that the search sees moves its decision by about 0.16% a
nanosecond. With the testbench's own delay applied from the start, lock was
lost at 8 ns for N = 8 and at 4 ns for N = 5, while 3 ns at N = 8 held.

The count is kept in the ``div`` domain and crosses to the reference domain
through a request and acknowledge handshake. A request toggles a flop in the
reference domain. The ``div`` domain sees it through two flops, answers with
the edges since the previous answer and clears its counter, and its
acknowledge returns through two flops. One request leaves on the edge that
ends the hold, so that its answer marks the start of the window, and the
second leaves at the window's end. The reference domain waits for the
answer for 4 cycles beyond its own synchroniser and count register (7 cycles
in all). A count that has not arrived by then, or whose first request was
never answered, reads 0. A dead ring therefore reads slow on every trial and
runs the search to code 4095, and a ring that answers this late is far below
the target anyway.

A search that ends on code 4095 with the last trial still slow sets cal_fail.
A search that ends on code 0 runs one more window at code 0 and sets cal_fail
if that is still fast. In both cases the sequencer stops in FAIL with
injection off. A search takes 13 windows of at most 44 reference cycles,
about 11 us. The first window runs twice at code 2048 and its first result is
dropped, because the ``div`` domain's reset synchroniser is released in it and
takes two ``div`` edges from its count. At ss_hot that count kept the top bit
with the ring 1.9% fast, and the model never locked (failure note on the first
search window).

Tracking
--------

In TRACK the tracker of the tracking page integrates the samplers' decisions
at the reference rate and drives the DAC. It starts from the search result in
acquisition at 1/8 LSB a cycle, and after the second sign change it steps
2^-(g+3) LSB but never more than 1/32 LSB, so register gains 0 and 1 track as
gain 2 (design review, case C5). TRACK.freeze holds the code. In MANUAL the
tracker is held loaded with the CODE register, which reaches the DAC directly.

Lock detection
--------------

The lock detector runs in the reference domain while the sequencer is in
TRACK. A flop in the ``div`` domain toggles on every ``div`` edge, and its
value is synchronised on the falling reference edge. Exactly one ``div`` edge
in a reference cycle changes the synchronised toggle once, and no edge or two
edges leave it unchanged. The divider is reloaded on a falling reference edge
(design review, case C4), but its latency of about four ring cycles puts the
``div`` edge close to the next rising edge (0.5 to 0.8 ns before it at N = 8
in the model), so the toggle is sampled on the falling edge. In the model the
``div`` edge then lies 7.3 to 7.9 ns from the nearest falling edge at N = 5
and 9.2 to 9.5 ns at N = 8.

=========== ===============================================================
event       rule
=========== ===============================================================
locked      64 consecutive cycles with exactly one div edge each, at least
            one change of the decision among them, and the code within 4 LSB
            of its value at the start of the 64 cycles
lost_lock   once locked, a cycle with no div edge or with two
lost_lock   once locked, the integer code at 0 or 4095
lost_lock   once locked, the decision unchanged for 64 x 2^g cycles, with g
            the register gain but at least 2, not counted during freeze
lost_lock   once locked, the reference stopped (watchdog below)
=========== ===============================================================

lost_lock clears ``locked`` and restarts the 64-cycle count, so the detector
can lock again, while lost_lock stays set until STATUS is written with bit 4
at 1. The one-sided limit uses the same floor of gain 2 as the tracking step,
so at every gain it allows the code to walk about 8 LSB in one direction.
Leaving TRACK clears ``locked``.

A stopped reference freezes every flop that could report it, so the
watchdog runs on ``div``. A reference-domain counter's second bit (a quarter
of the reference rate) is synchronised into the ``div`` domain. Once the
synchronised ``locked`` is high, 8 ``div`` edges without a change of that bit
set ``stopped``, which drives ``lost_lock`` and clears the ``locked`` pin. It
is cleared by the same write of STATUS. A half-rate toggle does not serve,
because in lock ``div`` samples it near its own transition, where jitter
that alternates its side makes the toggle look still for many cycles.

Clock domain crossings
----------------------

============================= ========= ========= ============================
signal                        from      to        crossing
============================= ========= ========= ============================
presetn release               -         each      reset synchroniser
enable, manual_code, freeze   pclk      ref       two-flop synchroniser
restart, lost_lock clear      pclk      ref       toggle, two-flop synchroniser
lost_lock clear               pclk      div       toggle, two-flop synchroniser
ratio, trim, gain, code       pclk      ref       toggle handshake, 24 bits
bg_ready, reg_ready           analog    ref       two-flop synchroniser, hold
search count                  div       ref       request and acknowledge, 8 bits
div toggle                    div       ref       two flops on the falling edge
reference count bit, locked   ref       div       two-flop synchroniser
state, DAC code               ref       pclk      toggle handshake, 15 bits
locked, lost_lock, stopped,   ref, div  pclk      two-flop synchroniser each
cal_fail, bias_timeout
============================= ========= ========= ============================

The settings handshake copies the register values continuously, so a new
value reaches the reference domain within a few cycles of both clocks. A
RATIO write also toggles a bit inside the same word, so the restart that it
causes always runs on the new ratio. ``early`` and ``crossing`` enter the
tracker and the lock detector without a synchroniser, because the samplers
are clocked just after the rising reference edge and hold their decision
for the rest of the cycle (tracking page). ``ratio`` and ``trim`` are driven
from the reference domain's copy of the registers.

Verification
------------

``make`` builds the logic's two testbenches through ``rtl/Makefile``.
``tests/logic/logic_reset_tb.sv`` runs the whole logic in Icarus with every
input driven and every clock running, samples the outputs in reset, after the
release and during a register read, and prints ``unknown_outputs = N`` with
the outputs that were unknown. ``tests/logic/logic_tb.sv`` is built by
Verilator (``--binary --timing``) with the model of the model page, and runs
one case a run, selected by ``+case``. Each case prints one line with pass or
fail and the failed checks, and then ``failures = N``. Every wait in it is
bounded by a count of reference, ``pclk`` or ``div`` cycles. Scenarios come
from the model's parameter files in ``tests/logic/params/`` or from the
testbench's own stimulus on the logic's inputs, never from the logic.

``benches/logic.py`` is the sign-off bench ``logic``. It runs the reset test
and every case, three runs at a time, and prints each case line,
``failures = N`` over all cases and ``unknown_outputs = N``. A run that ends
on a model assertion is a failed case. The script exits non-zero when a test
cannot run or prints no count.

The cases below are those of the sign-off bench run of this release, all on
the model with its tt parameters unless a parameter file is named. A case
passes when every check in it holds.

==================== ============================================================ ======
case                 scenario and checks                                          result
==================== ============================================================ ======
registers            reset values, ID, TRIM reaching its pins, PSLVERR on an      pass
                     unmapped address
lock_n5              reset to lock at N = 5, then 200 cycles with one div edge    pass
                     each, the ring within 0.7% of N fref, STATUS in TRACK
lock_n8              the same at N = 8                                            pass
lock_n9              the same at N = 9                                            pass
ratio_0              RATIO = 0 in lock: PSLVERR, RATIO and the pins unchanged,    pass
                     still locked
ratio_4              the same for RATIO = 4                                       pass
ratio_10             the same for RATIO = 10                                      pass
ratio_15             the same for RATIO = 15                                      pass
ratio_change         RATIO = 9 in lock at N = 8: locked clears and a search       pass
                     starts within 100 cycles, then lock at N = 9
off_frequency        ring stepped 2% fast in lock, beyond the lock range:         pass
                     lost_lock within 200 cycles, no new lock in 500
dead_ring            ``dead_ring.txt``: cal_fail within 2500 cycles, code 4095,   pass
                     injection never on, state FAIL
slow_ring            ``slow_ring.txt``: the same with the ring running at 60%     pass
stopped_reference    reference stopped in lock: lost_lock within 100 div cycles,  pass
                     locked low, STATUS read on pclk
stuck_gain0          decisions held one-sided in lock at gain 0: lost_lock after  pass
                     256 to 356 cycles, code off the rails
stuck_gain7          the same at gain 7, after 8192 to 8292 cycles                pass
code_rail            ``rail.txt``, locked near code 4092, ring slowed by 0.5%:    pass
                     lost_lock with the code at 4095 within 256 cycles
ready_pulse          enable before a 3 us supply ramp: the bandgap's false ready  pass
                     pulse is seen and the sequencer stays in BIAS, then lock
bias_timeout         ``bias_timeout.txt``: bias_timeout and FAIL after 990 to     pass
                     1050 cycles
manual_code          CODE = 2000 and 2100 reach the DAC in MANUAL with injection  pass
                     off, then lock after manual_code is cleared
freeze               freeze in lock holds the code for 600 cycles against a       pass
                     0.1% ring step without lost_lock, and tracking resumes
lost_lock_sticky     lost_lock stays set through a new lock, writing 0 leaves it, pass
                     writing 1 clears it
other_crossing       injection started on the falling crossing of stage 0 (R1):   pass
                     lock held on that crossing
div_delay_n8_0ps to  div delayed by 0 to 8 ns with 0.3 ns of jitter from          pass
div_delay_n8_8000ps  injection on, N = 8: 10000 cycles of lock without lost_lock
div_delay_n5_0ps to  the same at N = 5 for 0, 2 and 4 ns                          pass
div_delay_n5_4000ps
==================== ============================================================ ======

The bench of this release gave ``failures = 0`` over 34 cases and
``unknown_outputs = 0`` (sim run), in about 7 s with three runs at a time. In a
run of the same logic before the search's first window was repeated, the search took 506
reference cycles, lock came 732 reference cycles after CTRL.enable at N = 8
(733 at N = 5, 892 at N = 9), the one-sided rule tripped after 258 and 8194
cycles at gains 0 and 7, the rail case reached 4095 132 cycles after the step
from a lock at 4091, and a stopped reference set lost_lock after 13 div
cycles. At N = 8 with no added delay the ``div`` edge fell 0.5 to 0.8 ns
before the rising reference edge. A lock detector that sampled on the rising
edge, as in an earlier state of the design, never locked at 1 ns of added
delay, where the ``div`` edge straddles the rising edge.
