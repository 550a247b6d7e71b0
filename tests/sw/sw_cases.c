#include <stdio.h>
#include <string.h>

#include "ring_multiplier.h"
#include "ring_multiplier_hal.h"
#include "sw_test.h"

#define TRIM_TEST_VALUE 0x8u
#define EDGE_CYCLES 200u

static uint32_t read_or_fail(uint32_t offset, const char *name)
{
    uint32_t value = 0;
    check(rm_hal_read(offset, &value), "read of %s refused", name);
    return value;
}

static void write_or_fail(uint32_t offset, uint32_t value, const char *name)
{
    check(rm_hal_write(offset, value), "write of 0x%x to %s refused", value, name);
}

static void expect_register(uint32_t offset, const char *name, uint32_t wanted)
{
    uint32_t value = read_or_fail(offset, name);
    check(value == wanted, "%s reads 0x%x, not 0x%x", name, value, wanted);
}

static void expect_result(rm_result got, rm_result wanted, const char *call)
{
    check(got == wanted, "%s returned %s, not %s", call, rm_result_name(got), rm_result_name(wanted));
}

/* locked at ratio n, with one div edge in every reference cycle */
static void check_in_lock(uint32_t n, const char *where)
{
    rm_status status;
    rm_result result;
    uint32_t cycles;
    uint32_t miscounted;
    uint32_t frequency_khz;
    uint32_t target_khz = n * 50000u;

    result = rm_read_status(&status);
    check(result == RM_OK, "%s: rm_read_status returned %s", where, rm_result_name(result));
    check(status.state == RM_STATE_TRACK && status.locked && !status.lost_lock && !status.cal_fail
              && !status.bias_timeout,
          "%s: state %s locked %d lost_lock %d cal_fail %d bias_timeout %d", where, rm_state_name(status.state),
          status.locked, status.lost_lock, status.cal_fail, status.bias_timeout);
    check(status.ratio == n, "%s: RATIO reads %u", where, status.ratio);
    check(probe(PROBE_RATIO_PINS) == n, "%s: ratio pins %u", where, probe(PROBE_RATIO_PINS));
    check(probe(PROBE_LOCKED_PIN) == 1u, "%s: locked pin low", where);

    cycles = probe(PROBE_REF_EDGES);
    miscounted = probe(PROBE_MISCOUNTED);
    rm_hal_delay(EDGE_CYCLES);
    cycles = probe(PROBE_REF_EDGES) - cycles;
    miscounted = probe(PROBE_MISCOUNTED) - miscounted;
    check(cycles >= EDGE_CYCLES && miscounted == 0u, "%s: %u of %u reference cycles without exactly one div edge",
          where, miscounted, cycles);

    frequency_khz = probe(PROBE_FREQUENCY_KHZ);
    check(frequency_khz > target_khz - target_khz * 7u / 1000u && frequency_khz < target_khz + target_khz * 7u / 1000u,
          "%s: free-running ring at %u kHz against %u kHz", where, frequency_khz, target_khz);
}

/* cases */
static void case_registers(void)
{
    uint32_t value;

    expect_result(rm_probe(), RM_OK, "rm_probe");

    expect_register(RM_CTRL_OFFSET, "CTRL", RM_CTRL_RESET);
    expect_register(RM_RATIO_OFFSET, "RATIO", RM_RATIO_RESET);
    expect_register(RM_TRIM_OFFSET, "TRIM", RM_TRIM_RESET);
    expect_register(RM_TRACK_OFFSET, "TRACK", RM_TRACK_RESET);
    expect_register(RM_STATUS_OFFSET, "STATUS", RM_STATUS_RESET);
    expect_register(RM_ID_OFFSET, "ID", RM_ID_RESET);

    /* every writable field at all ones, read back through its mask */
    write_or_fail(RM_TRIM_OFFSET, RM_TRIM_NTAT_TRIM_MASK, "TRIM");
    value = read_or_fail(RM_TRIM_OFFSET, "TRIM");
    check(value == RM_TRIM_NTAT_TRIM_MASK, "TRIM reads 0x%x after 0x%x", value, RM_TRIM_NTAT_TRIM_MASK);
    rm_hal_delay(10);
    check(probe(PROBE_TRIM_PINS) == RM_TRIM_NTAT_TRIM_MASK >> RM_TRIM_NTAT_TRIM_SHIFT, "trim pins %u",
          probe(PROBE_TRIM_PINS));

    write_or_fail(RM_TRACK_OFFSET, RM_TRACK_GAIN_MASK | RM_TRACK_FREEZE_MASK, "TRACK");
    value = read_or_fail(RM_TRACK_OFFSET, "TRACK");
    check(value == (RM_TRACK_GAIN_MASK | RM_TRACK_FREEZE_MASK), "TRACK reads 0x%x after gain and freeze", value);

    write_or_fail(RM_CTRL_OFFSET, RM_CTRL_MANUAL_CODE_MASK | RM_CTRL_RESTART_MASK, "CTRL");
    value = read_or_fail(RM_CTRL_OFFSET, "CTRL");
    check(value == RM_CTRL_MANUAL_CODE_MASK, "CTRL reads 0x%x after manual_code and restart", value);

    write_or_fail(RM_CODE_OFFSET, RM_CODE_CODE_MASK, "CODE");
    write_or_fail(RM_STATUS_OFFSET, RM_STATUS_LOST_LOCK_MASK, "STATUS");
    value = read_or_fail(RM_STATUS_OFFSET, "STATUS");
    check((value & RM_STATUS_LOST_LOCK_MASK) == 0u, "STATUS reads 0x%x after clearing lost_lock", value);

    /* ratio limits */
    check(!rm_hal_write(RM_RATIO_OFFSET, RM_RATIO_N_MIN - 1u), "RATIO = %u accepted", RM_RATIO_N_MIN - 1u);
    check(!rm_hal_write(RM_RATIO_OFFSET, RM_RATIO_N_MAX + 1u), "RATIO = %u accepted", RM_RATIO_N_MAX + 1u);
    write_or_fail(RM_RATIO_OFFSET, RM_RATIO_N_MIN << RM_RATIO_N_SHIFT, "RATIO");
    value = read_or_fail(RM_RATIO_OFFSET, "RATIO");
    check(value == RM_RATIO_N_MIN << RM_RATIO_N_SHIFT, "RATIO reads 0x%x after the minimum", value);
    write_or_fail(RM_RATIO_OFFSET, RM_RATIO_N_MAX << RM_RATIO_N_SHIFT, "RATIO");
    value = read_or_fail(RM_RATIO_OFFSET, "RATIO");
    check(value == RM_RATIO_N_MAX << RM_RATIO_N_SHIFT, "RATIO reads 0x%x after the maximum", value);
    rm_hal_delay(10);
    check(probe(PROBE_RATIO_PINS) == RM_RATIO_N_MAX, "ratio pins %u", probe(PROBE_RATIO_PINS));

    check(!rm_hal_read(RM_ID_OFFSET + 4u, &value), "read past ID answered without PSLVERR");
    expect_result(rm_set_trim(16u), RM_ERROR_ARGUMENT, "rm_set_trim(16)");

    /* back to the reset values */
    write_or_fail(RM_CTRL_OFFSET, RM_CTRL_RESET, "CTRL");
    write_or_fail(RM_RATIO_OFFSET, RM_RATIO_RESET, "RATIO");
    write_or_fail(RM_TRIM_OFFSET, RM_TRIM_RESET, "TRIM");
    write_or_fail(RM_TRACK_OFFSET, RM_TRACK_RESET, "TRACK");
    check(probe(PROBE_ENABLE_SEEN) == 0u, "en raised");
    report_case("registers");
}

static void case_lock(uint32_t n)
{
    char name[16];
    uint32_t start;
    rm_result result;

    snprintf(name, sizeof name, "lock_n%u", n);
    start = probe(PROBE_TIME_NS);
    result = rm_bring_up(n, TRIM_TEST_VALUE);
    expect_result(result, RM_OK, "rm_bring_up");
    report_value("bring_up_us", "%.2f", (probe(PROBE_TIME_NS) - start) * 1e-3);
    if (result == RM_OK) {
        report_value("lock_code", "%u", read_or_fail(RM_CODE_OFFSET, "CODE"));
        report_value("frequency_mhz", "%.3f", probe(PROBE_FREQUENCY_KHZ) * 1e-3);
        check_in_lock(n, "in lock");
        check(probe(PROBE_TRIM_PINS) == TRIM_TEST_VALUE, "trim pins %u", probe(PROBE_TRIM_PINS));
        check(probe(PROBE_LOCK_DROPS) == 0u, "locked fell %u times", probe(PROBE_LOCK_DROPS));
    }
    report_case(name);
}

static void case_ratio_refused(void)
{
    static const uint32_t values[] = {4u, 10u};
    char name[16];
    rm_status status;
    rm_result result;
    uint32_t drops;
    size_t k;

    result = rm_bring_up(8u, TRIM_TEST_VALUE);
    for (k = 0; k < sizeof values / sizeof values[0]; k++) {
        snprintf(name, sizeof name, "ratio_%u", values[k]);
        expect_result(result, RM_OK, "rm_bring_up");
        if (result == RM_OK) {
            drops = probe(PROBE_LOCK_DROPS);
            expect_result(rm_set_ratio(values[k]), RM_ERROR_RATIO, "rm_set_ratio");
            rm_hal_delay(50);
            expect_result(rm_read_status(&status), RM_OK, "rm_read_status");
            check(status.ratio == 8u, "RATIO reads %u", status.ratio);
            check(probe(PROBE_LOCK_DROPS) == drops, "locked fell after the refused write");
            check_in_lock(8u, "after the refused write");
        }
        report_case(name);
    }
}

static void case_ratio_refused_at_start(void)
{
    uint32_t control;

    expect_result(rm_bring_up(4u, TRIM_TEST_VALUE), RM_ERROR_RATIO, "rm_bring_up");
    rm_hal_delay(50);
    expect_register(RM_RATIO_OFFSET, "RATIO", 8u);
    control = read_or_fail(RM_CTRL_OFFSET, "CTRL");
    check((control & RM_CTRL_ENABLE_MASK) == 0u, "CTRL reads 0x%x", control);
    check(probe(PROBE_ENABLE_SEEN) == 0u, "en raised");
    report_case("ratio_refused_at_start");
}

static void case_dead_ring(void)
{
    rm_status status;
    uint32_t start;

    start = probe(PROBE_TIME_NS);
    expect_result(rm_bring_up(8u, TRIM_TEST_VALUE), RM_ERROR_CAL_FAIL, "rm_bring_up");
    report_value("cal_fail_us", "%.2f", (probe(PROBE_TIME_NS) - start) * 1e-3);
    rm_hal_delay(50);
    expect_result(rm_read_status(&status), RM_ERROR_CAL_FAIL, "rm_read_status");
    check(status.state == RM_STATE_FAIL && status.cal_fail && !status.locked && !status.bias_timeout,
          "state %s cal_fail %d locked %d bias_timeout %d", rm_state_name(status.state), status.cal_fail,
          status.locked, status.bias_timeout);
    check(status.code == RM_CODE_CODE_MASK, "search ended on code %u", status.code);
    check(probe(PROBE_INJECTION_SEEN) == 0u, "injection enabled");
    check(probe(PROBE_LOCKED_PIN) == 0u, "locked pin high");
    report_case("dead_ring");
}

static void case_bias_timeout(void)
{
    rm_status status;
    uint32_t start;

    start = probe(PROBE_TIME_NS);
    expect_result(rm_bring_up(8u, TRIM_TEST_VALUE), RM_ERROR_BIAS_TIMEOUT, "rm_bring_up");
    report_value("bias_timeout_us", "%.2f", (probe(PROBE_TIME_NS) - start) * 1e-3);
    expect_result(rm_read_status(&status), RM_ERROR_BIAS_TIMEOUT, "rm_read_status");
    check(status.state == RM_STATE_FAIL && status.bias_timeout && !status.cal_fail && !status.locked,
          "state %s bias_timeout %d cal_fail %d locked %d", rm_state_name(status.state), status.bias_timeout,
          status.cal_fail, status.locked);
    check(probe(PROBE_INJECTION_SEEN) == 0u, "injection enabled");
    report_case("bias_timeout");
}

static void case_lost_reference(void)
{
    rm_status status;
    rm_result result;
    uint32_t start;

    result = rm_bring_up(8u, TRIM_TEST_VALUE);
    expect_result(result, RM_OK, "rm_bring_up");
    if (result != RM_OK) {
        report_case("lost_reference");
        return;
    }

    probe(PROBE_STOP_REFERENCE);
    rm_hal_delay(50);
    expect_result(rm_read_status(&status), RM_ERROR_LOST_LOCK, "rm_read_status, reference stopped");
    check(status.lost_lock && !status.locked, "lost_lock %d locked %d with the reference stopped", status.lost_lock,
          status.locked);
    check(probe(PROBE_LOCKED_PIN) == 0u, "locked pin high with the reference stopped");

    start = probe(PROBE_TIME_NS);
    expect_result(rm_recover(), RM_ERROR_NO_REFERENCE, "rm_recover, reference stopped");
    report_value("no_reference_us", "%.2f", (probe(PROBE_TIME_NS) - start) * 1e-3);
    expect_result(rm_read_status(&status), RM_ERROR_LOST_LOCK, "rm_read_status after rm_recover");

    probe(PROBE_START_REFERENCE);
    start = probe(PROBE_TIME_NS);
    expect_result(rm_recover(), RM_OK, "rm_recover, reference back");
    report_value("recover_us", "%.2f", (probe(PROBE_TIME_NS) - start) * 1e-3);
    check_in_lock(8u, "after recovery");
    report_case("lost_reference");
}

void run_case(const char *name)
{
    if (strcmp(name, "registers") == 0)
        case_registers();
    else if (strcmp(name, "lock_n5") == 0)
        case_lock(5u);
    else if (strcmp(name, "lock_n8") == 0)
        case_lock(8u);
    else if (strcmp(name, "lock_n9") == 0)
        case_lock(9u);
    else if (strcmp(name, "ratio_refused") == 0)
        case_ratio_refused();
    else if (strcmp(name, "ratio_refused_at_start") == 0)
        case_ratio_refused_at_start();
    else if (strcmp(name, "dead_ring") == 0)
        case_dead_ring();
    else if (strcmp(name, "bias_timeout") == 0)
        case_bias_timeout();
    else if (strcmp(name, "lost_reference") == 0)
        case_lost_reference();
    else {
        check(false, "unknown case %s", name);
        report_case(name);
    }
}
