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

================== ===============================================================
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

The run gave ``failures = 0`` over 34 cases and ``unknown_outputs = 0``, and
takes about 7 s with three runs at a time. In it the search took 506
reference cycles, lock came 732 reference cycles after CTRL.enable at N = 8
(733 at N = 5, 892 at N = 9), the one-sided rule tripped after 258 and 8194
cycles at gains 0 and 7, the rail case reached 4095 132 cycles after the step
from a lock at 4091, and a stopped reference set lost_lock after 13 div
cycles. At N = 8 with no added delay the ``div`` edge fell 0.5 to 0.8 ns
before the rising reference edge. A lock detector that sampled on the rising
edge, as in an earlier state of the design, never locked at 1 ns of added
delay, where the ``div`` edge straddles the rising edge.
