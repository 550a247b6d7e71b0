Bring-up code (sw)
==================

Design
------

The bring-up code in ``sw/`` starts the ring multiplier from the SoC's CPU. It
checks the ID, sets the NTAT trim and the ratio, enables the block, waits for
the bias, the code search and lock, and reports every failure that the logic
can signal as a return code of its own. It is plain C99 without allocation
and takes nothing from the C library beyond ``stdint.h``, ``stdbool.h`` and
``stddef.h``. Every wait is a count of polls of STATUS, each followed by a
delay of ``RM_POLL_CYCLES`` (8) reference cycles, so no call can hang on the
logic or on a stopped reference.

========================= ==========================================================
file                      content
========================= ==========================================================
ring_multiplier.c         the driver
ring_multiplier.h         its API, return codes, status and wait bounds
ring_multiplier_hal.h     the hardware access layer that the integrator provides
ring_multiplier_regs.toml the register description
generate_regs.py          writes ``ring_multiplier_regs.h`` from the description
ring_multiplier_regs.h    offsets, fields and reset values, generated and committed
========================= ==========================================================

Register header
---------------

``ring_multiplier_regs.toml`` describes the seven registers of the logic page
as ``rtl/apb_registers.sv`` implements them, with each field's position,
width, access and reset value. ``python3 sw/generate_regs.py`` checks the
description (aligned and distinct offsets, fields inside 32 bits without
overlap, reset values and limits that fit their width) and writes
``sw/ring_multiplier_regs.h``, whose first lines name the command and the
description. It uses the Python standard library only. Each register gives
``RM_<REGISTER>_OFFSET`` and ``_RESET``, each field ``_SHIFT``, ``_WIDTH``,
``_MASK`` and ``_RESET``, RATIO.n gives ``_MIN`` and ``_MAX``, and STATUS.state
has one constant a state.

====== ============================================================
access meaning
====== ============================================================
rw     read and write
ro     read only
wo     write only, reads 0 (CTRL.restart)
w1c    sticky, cleared by writing 1 (STATUS.lost_lock)
====== ============================================================

A field marked volatile reads a value that the logic drives (CODE and STATUS),
not the one last written. The header is never edited by hand. ``make sw-test``
writes it again into ``build/sw/`` and fails when it differs from the
committed one.

Hardware access layer
---------------------

The integrator provides three functions, declared in ``ring_multiplier_hal.h``.
Offsets are those of the header, relative to the block's base address.

============ ======================== ====================== ===============================================
function     arguments                returns                requirement
============ ======================== ====================== ===============================================
rm_hal_read  offset, pointer to value false on PSLVERR       one 32-bit APB read
rm_hal_write offset, value            false on PSLVERR       one 32-bit APB write
rm_hal_delay reference cycles         nothing                at least that many 20 ns periods, timed by the
                                                             CPU, never by the reference
============ ======================== ====================== ===============================================

The delay must not count reference edges, because the driver has to return
when the reference stops. A bus that cannot report PSLVERR returns true. Only
``rm_set_ratio`` depends on the bus error, and it also reads RATIO back, so a
refused ratio is reported on either kind of bus.

Bring-up sequence
-----------------

``rm_bring_up(ratio, trim)`` runs the steps below in order and returns the
first error. The trim comes from the die's test data (OTP in the SoC), 1000
being typical. It is written before enable, because a new trim moves the
regulated rail and with it the ring's frequency at the searched code.

==== ================== ======================================================= ============
step call               action                                                  bound
==== ================== ======================================================= ============
1    rm_probe           ID must read 0x524D0100
2    rm_disable         CTRL = 0, waits for OFF                                 200 cycles
3    rm_set_trim        TRIM written and read back
4    rm_set_ratio       RATIO written, a refusal returned as RM_ERROR_RATIO
5    rm_enable          CTRL.enable = 1, which raises ``en``
6    rm_wait_bias       waits until the sequencer leaves OFF and BIAS           1500 cycles
7    rm_wait_search     waits for INJECT or TRACK                               1000 cycles
8    rm_clear_lost_lock clears a lost_lock left from an earlier run             100 cycles
9    rm_wait_lock       waits for TRACK with locked                             2000 cycles
==== ================== ======================================================= ============

The bias bound lies beyond the logic's own timeout of 1000 cycles, so a
failed bias ends in RM_ERROR_BIAS_TIMEOUT and not in a software timeout. A
search takes at most about 620 cycles, and the lock bound equals the
specification's 40 us. Every bound counts delay cycles only, and the three
register reads of each poll add about 0.27 us to every eight cycles.

Step 8 comes after the search, because the clear of the reference watchdog
crosses into the ``div`` domain, which runs only once the divider is
released. Note that the flags (cal_fail, bias_timeout) cross to ``pclk``
through their own synchronisers and the state through a handshake, so a
waiting call that reads FAIL without a flag reads STATUS once more after
8 cycles before it returns RM_ERROR_STATE.

Ratio
-----

The driver does not range-check the ratio itself. The logic refuses any word
outside 5 to 9 with PSLVERR and keeps its ratio, and ``rm_set_ratio`` then
returns RM_ERROR_RATIO and changes nothing, neither the setting nor a lock.
An accepted write while the block is enabled restarts the sequence (logic
page), and the call returns once BIAS or SEARCH reads back, so that a
following ``rm_wait_lock`` cannot see the old lock. If the restart does not
show within 200 cycles, the call returns RM_ERROR_NO_REFERENCE.

Lost lock and recovery
----------------------

STATUS.lost_lock is set when the lock detector loses lock or the reference
watchdog finds the reference stopped, and it stays set until it is written
with 1. ``rm_read_status`` returns RM_ERROR_LOST_LOCK while it is set, even
after the detector has locked again. ``rm_recover`` restarts the sequence
with CTRL.restart and waits until BIAS or SEARCH reads back, then waits for
the bias and the search, clears lost_lock and waits for lock.

The sequencer runs on the reference, so with the reference stopped the
restart is not taken and ``rm_recover`` returns RM_ERROR_NO_REFERENCE within
its 200-cycle bound, with lost_lock still set. The restart stays pending in
the logic and is taken when the reference returns. A second ``rm_recover``
after that searches again and returns RM_OK with lost_lock clear.

API
---

==================== ======================= ==========================================================
function             arguments               returns
==================== ======================= ==========================================================
rm_bring_up          ratio, trim             RM_OK or the first error of the steps above
rm_probe                                     RM_OK, RM_ERROR_ID, RM_ERROR_BUS
rm_set_trim          trim, 0 to 15           RM_OK, RM_ERROR_ARGUMENT, RM_ERROR_BUS
rm_set_ratio         ratio                   RM_OK, RM_ERROR_RATIO, RM_ERROR_NO_REFERENCE, RM_ERROR_BUS
rm_enable                                    RM_OK, RM_ERROR_BUS
rm_disable                                   RM_OK, RM_ERROR_NO_REFERENCE, RM_ERROR_BUS
rm_wait_bias                                 RM_OK, RM_ERROR_BIAS_TIMEOUT, RM_ERROR_NO_REFERENCE,
                                             RM_ERROR_STATE, RM_ERROR_TIMEOUT, RM_ERROR_BUS
rm_wait_search                               RM_OK, RM_ERROR_CAL_FAIL, RM_ERROR_BIAS_TIMEOUT,
                                             RM_ERROR_STATE, RM_ERROR_TIMEOUT, RM_ERROR_BUS
rm_wait_lock                                 RM_OK, RM_ERROR_NO_LOCK, RM_ERROR_CAL_FAIL,
                                             RM_ERROR_BIAS_TIMEOUT, RM_ERROR_STATE, RM_ERROR_BUS
rm_read_status       pointer to rm_status    RM_OK, RM_ERROR_BIAS_TIMEOUT, RM_ERROR_CAL_FAIL,
                                             RM_ERROR_LOST_LOCK (in that order of precedence),
                                             RM_ERROR_ARGUMENT, RM_ERROR_BUS
rm_clear_lost_lock                           RM_OK, RM_ERROR_LOST_LOCK, RM_ERROR_BUS
rm_recover                                   RM_OK, RM_ERROR_NO_REFERENCE and the errors of the waits
rm_result_name       rm_result               a constant name for logs
rm_state_name        rm_state                a constant name for logs
==================== ======================= ==========================================================

``rm_read_status`` fills every member of ``rm_status`` whatever it returns,
unless the bus failed.

============ ========================= ==================================
member       source                    values
============ ========================= ==================================
state        STATUS.state              RM_STATE_OFF to RM_STATE_FAIL
locked       STATUS.locked             true in lock
lost_lock    STATUS.lost_lock          sticky
cal_fail     STATUS.cal_fail           search found no code
bias_timeout STATUS.bias_timeout       readies did not hold in 20 us
ratio        RATIO.n                   5 to 9
code         CODE.code                 DAC code in use, 0 to 4095
============ ========================= ==================================

Return codes
------------

===================== ===== ==================================================================
code                  value meaning
===================== ===== ==================================================================
RM_OK                 0     done
RM_ERROR_ARGUMENT     1     trim above 15 or a null pointer
RM_ERROR_BUS          2     PSLVERR on an access that must succeed, or a read-back that differs
RM_ERROR_ID           3     ID does not read 0x524D0100
RM_ERROR_RATIO        4     ratio refused by the logic, nothing changed
RM_ERROR_BIAS_TIMEOUT 5     STATUS.bias_timeout, the sequencer in FAIL
RM_ERROR_CAL_FAIL     6     STATUS.cal_fail, the sequencer in FAIL with injection off
RM_ERROR_NO_LOCK      7     no lock within 2000 cycles
RM_ERROR_LOST_LOCK    8     STATUS.lost_lock set, or not cleared by writing 1
RM_ERROR_NO_REFERENCE 9     the sequencer did not answer a write, as with the reference stopped
RM_ERROR_STATE        10    the sequencer in a state that the call does not expect (OFF,
                            MANUAL, or FAIL without a flag)
RM_ERROR_TIMEOUT      11    the sequencer stayed in BIAS or SEARCH beyond the bound
===================== ===== ==================================================================

Verification
------------

``tests/sw/sw_tb.sv`` instantiates ``ring_multiplier_logic`` and the
real-number model as the logic testbench does (50 MHz reference, ``pclk`` at
33.3 MHz, vdd ramped to 1.2 V in 1 us, ``presetn`` released 100 ns later) and
runs the driver's C functions in Verilator (``--binary --timing``). Verilator
refuses timing controls inside DPI-exported tasks, so the driver and the test
cases in ``tests/sw/sw_cases.c`` run in a thread of their own
(``tests/sw/sw_dpi.c``). The hardware access layer posts each read, write or
delay there and blocks, and the testbench polls for it through an imported
DPI function every ``pclk`` cycle, performs it as an APB access or a delay of
N x 20 ns, and hands the answer back. Only one side runs at a time, so every
run repeats exactly. The test cases read the testbench's pins and counters
(``locked``, ``ratio``, ``trim``, ``en``, ``inj_en``, div edges in each
reference cycle, the model's free-running frequency) through the same
channel. ``+trace`` prints the sequencer's state changes.

``make sw-test`` regenerates the header and compares it, builds the driver as
plain C99 (``-std=c99 -pedantic -ffreestanding -Werror``) and fails if its
object needs any symbol but the three of the access layer or includes any
header but the three above, builds the testbench into ``build/sw/`` and runs
``tests/sw/run_bringup.py``. That script runs each scenario in its own run,
two at a time, prints a line for each case and ends with ``N passed, N
failed``. A case without a line, a model assertion or a run that exits
non-zero counts as failed, and any failed case makes the target fail.
``make unit`` includes it.

The cases below ran on the model with its built-in tt parameters unless a
parameter file of ``tests/logic/params/`` is named, not on transistors. The
trim test value is 1000 in every case.

====================== ================================================================= ======
case                   scenario and checks                                               result
====================== ================================================================= ======
registers              every register but CODE at its header reset value, every          pass
                       writable field written at all ones and read back through its
                       mask, TRIM and RATIO at the pins, RATIO _MIN - 1 and _MAX + 1
                       refused, _MIN and _MAX taken, PSLVERR past ID, trim 16 refused
lock_n5                ``rm_bring_up(5, 1000)`` returns RM_OK, ``rm_read_status``        pass
                       returns RM_OK with TRACK, locked and RATIO 5, ratio and trim
                       pins, ``locked`` high, 200 reference cycles with exactly one div
                       edge each, the ring within 0.7% of N x 50 MHz, ``locked`` never
                       fell
lock_n8                the same at N = 8                                                 pass
lock_n9                the same at N = 9                                                 pass
ratio_4                locked at N = 8, ``rm_set_ratio(4)`` returns RM_ERROR_RATIO,      pass
                       RATIO reads 8, ``locked`` never fell, still in lock as above
ratio_10               the same for 10                                                   pass
ratio_refused_at_start ``rm_bring_up(4, 1000)`` returns RM_ERROR_RATIO, RATIO reads 8,   pass
                       CTRL.enable reads 0, ``en`` never rose
dead_ring              ``dead_ring.txt``: ``rm_bring_up`` returns RM_ERROR_CAL_FAIL,     pass
                       ``rm_read_status`` the same with FAIL and code 4095, injection
                       never enabled
lost_reference         locked at N = 8, reference stopped: ``rm_read_status`` returns    pass
                       RM_ERROR_LOST_LOCK with ``locked`` low, ``rm_recover`` returns
                       RM_ERROR_NO_REFERENCE and lost_lock stays. Reference back:
                       ``rm_recover`` returns RM_OK, in lock as above
bias_timeout           ``bias_timeout.txt``: ``rm_bring_up`` returns                     pass
                       RM_ERROR_BIAS_TIMEOUT, ``rm_read_status`` the same with FAIL,
                       injection never enabled
====================== ================================================================= ======

The same run printed the times below, each from the call to its return in
simulated time. The driver's first access comes about 80 ns after ``presetn`` is
released, and the times include the polling, so they are not the
specification's lock time, which the model bench judges.

============== ======================== ==========================================
case           figure                   value
============== ======================== ==========================================
lock_n5        rm_bring_up              16.77 us, code 787, ring at 249.860 MHz
lock_n8        rm_bring_up              16.77 us, code 1614, ring at 399.925 MHz
lock_n9        rm_bring_up              21.72 us, code 2414, ring at 450.009 MHz
dead_ring      rm_bring_up to cal_fail  13.26 us
bias_timeout   rm_bring_up to timeout   21.54 us
lost_reference rm_recover, no reference 11.82 us
lost_reference rm_recover, reference    14.34 us
============== ======================== ==========================================

From an empty ``build/sw/``, ``make sw-test`` took 24 s of CPU on this release,
of which the nine runs took 8 s.

Two edits of a copy of the tree showed that the checks catch a register
mismatch. With ``RM_TRIM_OFFSET`` changed to 0x0C in the header, the header
check failed, and the cases run on that header failed all ten. With the
freeze field moved to bit 3 in the description and the header written again,
the header check passed and the registers case failed (TRACK read 0x7 after
gain and freeze).
