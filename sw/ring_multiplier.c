#include <stdbool.h>
#include <stddef.h>
#include <stdint.h>

#include "ring_multiplier.h"
#include "ring_multiplier_hal.h"

#define FIELD(value, name) (((value) & name##_MASK) >> name##_SHIFT)
#define STATE_SET(state) (1u << (uint32_t)(state))

#define LIVE_STATES (STATE_SET(RM_STATE_BIAS) | STATE_SET(RM_STATE_SEARCH) | STATE_SET(RM_STATE_INJECT) \
                     | STATE_SET(RM_STATE_TRACK) | STATE_SET(RM_STATE_MANUAL) | STATE_SET(RM_STATE_FAIL))
#define CLEAR_CYCLES 100u

/* bus */
static rm_result read_register(uint32_t offset, uint32_t *value)
{
    return rm_hal_read(offset, value) ? RM_OK : RM_ERROR_BUS;
}

static rm_result write_register(uint32_t offset, uint32_t value)
{
    return rm_hal_write(offset, value) ? RM_OK : RM_ERROR_BUS;
}

static rm_result read_status(rm_status *status)
{
    uint32_t value;
    rm_result result;

    result = read_register(RM_STATUS_OFFSET, &value);
    if (result != RM_OK)
        return result;
    status->state = (rm_state)FIELD(value, RM_STATUS_STATE);
    status->locked = FIELD(value, RM_STATUS_LOCKED) != 0u;
    status->lost_lock = FIELD(value, RM_STATUS_LOST_LOCK) != 0u;
    status->cal_fail = FIELD(value, RM_STATUS_CAL_FAIL) != 0u;
    status->bias_timeout = FIELD(value, RM_STATUS_BIAS_TIMEOUT) != 0u;

    result = read_register(RM_RATIO_OFFSET, &value);
    if (result != RM_OK)
        return result;
    status->ratio = FIELD(value, RM_RATIO_N);

    result = read_register(RM_CODE_OFFSET, &value);
    if (result != RM_OK)
        return result;
    status->code = FIELD(value, RM_CODE_CODE);
    return RM_OK;
}

static bool in_states(const rm_status *status, uint32_t states)
{
    return (uint32_t)status->state < 32u && (states & STATE_SET(status->state)) != 0u;
}

/* polls while the state stays in the set, for at most the given cycles */
static rm_result wait_while(uint32_t states, uint32_t cycles, rm_status *status)
{
    uint32_t waited;
    rm_result result;

    for (waited = 0u; waited <= cycles; waited += RM_POLL_CYCLES) {
        result = read_status(status);
        if (result != RM_OK)
            return result;
        if (!in_states(status, states))
            return RM_OK;
        rm_hal_delay(RM_POLL_CYCLES);
    }
    return RM_ERROR_TIMEOUT;
}

/* the flags cross on their own synchronisers and the state through a
   handshake, so in FAIL they are read once more before the state alone is
   reported */
static rm_result failure(rm_status *status)
{
    rm_result result;

    if (!status->bias_timeout && !status->cal_fail) {
        rm_hal_delay(RM_FLAG_CYCLES);
        result = read_status(status);
        if (result != RM_OK)
            return result;
    }
    if (status->bias_timeout)
        return RM_ERROR_BIAS_TIMEOUT;
    if (status->cal_fail)
        return RM_ERROR_CAL_FAIL;
    return RM_ERROR_STATE;
}

static rm_result enabled(bool *on)
{
    uint32_t control;
    rm_result result;

    result = read_register(RM_CTRL_OFFSET, &control);
    *on = FIELD(control, RM_CTRL_ENABLE) != 0u;
    return result;
}

/* the restart has reached the sequencer once BIAS or SEARCH reads back */
static rm_result wait_restart(void)
{
    rm_status status;
    rm_result result;

    result = wait_while(~(STATE_SET(RM_STATE_BIAS) | STATE_SET(RM_STATE_SEARCH)), RM_RESTART_CYCLES, &status);
    if (result == RM_ERROR_TIMEOUT)
        return RM_ERROR_NO_REFERENCE;
    return result;
}

/* identification */
rm_result rm_probe(void)
{
    uint32_t id;
    rm_result result;

    result = read_register(RM_ID_OFFSET, &id);
    if (result != RM_OK)
        return result;
    return id == RM_ID_VALUE_RESET ? RM_OK : RM_ERROR_ID;
}

/* settings */
rm_result rm_set_trim(uint32_t trim)
{
    uint32_t value;
    rm_result result;

    if (trim > (RM_TRIM_NTAT_TRIM_MASK >> RM_TRIM_NTAT_TRIM_SHIFT))
        return RM_ERROR_ARGUMENT;
    result = write_register(RM_TRIM_OFFSET, trim << RM_TRIM_NTAT_TRIM_SHIFT);
    if (result != RM_OK)
        return result;
    result = read_register(RM_TRIM_OFFSET, &value);
    if (result != RM_OK)
        return result;
    return FIELD(value, RM_TRIM_NTAT_TRIM) == trim ? RM_OK : RM_ERROR_BUS;
}

/* the range is left to the logic, which refuses a word outside 5 to 9 with
   PSLVERR and keeps its ratio. The read-back catches a refusal on a bus that
   does not report PSLVERR. */
rm_result rm_set_ratio(uint32_t ratio)
{
    uint32_t value;
    bool accepted;
    bool on;
    rm_result result;

    accepted = rm_hal_write(RM_RATIO_OFFSET, ratio << RM_RATIO_N_SHIFT);
    result = read_register(RM_RATIO_OFFSET, &value);
    if (result != RM_OK)
        return result;
    if (!accepted || FIELD(value, RM_RATIO_N) != ratio)
        return RM_ERROR_RATIO;

    result = enabled(&on);
    if (result != RM_OK || !on)
        return result;
    return wait_restart();
}

/* sequence */
rm_result rm_enable(void)
{
    return write_register(RM_CTRL_OFFSET, RM_CTRL_ENABLE_MASK);
}

rm_result rm_disable(void)
{
    rm_status status;
    rm_result result;

    result = write_register(RM_CTRL_OFFSET, 0u);
    if (result != RM_OK)
        return result;
    result = wait_while(LIVE_STATES, RM_OFF_CYCLES, &status);
    if (result == RM_ERROR_TIMEOUT)
        return RM_ERROR_NO_REFERENCE;
    return result;
}

rm_result rm_wait_bias(void)
{
    rm_status status;
    rm_result result;
    bool on;

    result = wait_while(STATE_SET(RM_STATE_OFF) | STATE_SET(RM_STATE_BIAS), RM_BIAS_CYCLES, &status);
    if (result == RM_ERROR_TIMEOUT) {
        if (status.state == RM_STATE_BIAS)
            return RM_ERROR_TIMEOUT;
        result = enabled(&on);
        if (result != RM_OK)
            return result;
        return on ? RM_ERROR_NO_REFERENCE : RM_ERROR_STATE;
    }
    if (result != RM_OK)
        return result;
    if (status.state == RM_STATE_FAIL)
        return failure(&status);
    if (status.state == RM_STATE_MANUAL)
        return RM_ERROR_STATE;
    return RM_OK;
}

rm_result rm_wait_search(void)
{
    rm_status status;
    rm_result result;

    result = wait_while(STATE_SET(RM_STATE_BIAS) | STATE_SET(RM_STATE_SEARCH), RM_SEARCH_CYCLES, &status);
    if (result != RM_OK)
        return result;
    if (status.state == RM_STATE_FAIL)
        return failure(&status);
    if (status.state != RM_STATE_INJECT && status.state != RM_STATE_TRACK)
        return RM_ERROR_STATE;
    return RM_OK;
}

rm_result rm_wait_lock(void)
{
    rm_status status;
    uint32_t waited;
    rm_result result;

    for (waited = 0u; waited <= RM_LOCK_CYCLES; waited += RM_POLL_CYCLES) {
        result = read_status(&status);
        if (result != RM_OK)
            return result;
        if (status.state == RM_STATE_TRACK && status.locked)
            return RM_OK;
        if (status.state == RM_STATE_FAIL)
            return failure(&status);
        if (status.state == RM_STATE_OFF || status.state == RM_STATE_MANUAL)
            return RM_ERROR_STATE;
        rm_hal_delay(RM_POLL_CYCLES);
    }
    return RM_ERROR_NO_LOCK;
}

/* status */
rm_result rm_read_status(rm_status *status)
{
    rm_result result;

    if (status == NULL)
        return RM_ERROR_ARGUMENT;
    result = read_status(status);
    if (result != RM_OK)
        return result;
    if (status->bias_timeout)
        return RM_ERROR_BIAS_TIMEOUT;
    if (status->cal_fail)
        return RM_ERROR_CAL_FAIL;
    if (status->lost_lock)
        return RM_ERROR_LOST_LOCK;
    return RM_OK;
}

/* the clear crosses into the reference and div domains and back, and the
   div domain only runs while the divider does, so callers write it once the
   search has run */
rm_result rm_clear_lost_lock(void)
{
    rm_status status;
    uint32_t waited;
    rm_result result;

    result = write_register(RM_STATUS_OFFSET, RM_STATUS_LOST_LOCK_MASK);
    if (result != RM_OK)
        return result;
    for (waited = 0u; waited <= CLEAR_CYCLES; waited += RM_POLL_CYCLES) {
        rm_hal_delay(RM_POLL_CYCLES);
        result = read_status(&status);
        if (result != RM_OK)
            return result;
        if (!status.lost_lock)
            return RM_OK;
    }
    return RM_ERROR_LOST_LOCK;
}

/* recovery */
rm_result rm_recover(void)
{
    rm_result result;

    result = write_register(RM_CTRL_OFFSET, RM_CTRL_ENABLE_MASK | RM_CTRL_RESTART_MASK);
    if (result != RM_OK)
        return result;
    result = wait_restart();
    if (result != RM_OK)
        return result;
    result = rm_wait_bias();
    if (result != RM_OK)
        return result;
    result = rm_wait_search();
    if (result != RM_OK)
        return result;
    result = rm_clear_lost_lock();
    if (result != RM_OK)
        return result;
    return rm_wait_lock();
}

/* bring-up */
rm_result rm_bring_up(uint32_t ratio, uint32_t trim)
{
    rm_result result;

    result = rm_probe();
    if (result != RM_OK)
        return result;
    result = rm_disable();
    if (result != RM_OK)
        return result;
    result = rm_set_trim(trim);
    if (result != RM_OK)
        return result;
    result = rm_set_ratio(ratio);
    if (result != RM_OK)
        return result;
    result = rm_enable();
    if (result != RM_OK)
        return result;
    result = rm_wait_bias();
    if (result != RM_OK)
        return result;
    result = rm_wait_search();
    if (result != RM_OK)
        return result;
    result = rm_clear_lost_lock();
    if (result != RM_OK)
        return result;
    return rm_wait_lock();
}

/* names for logs */
const char *rm_result_name(rm_result result)
{
    switch (result) {
    case RM_OK: return "ok";
    case RM_ERROR_ARGUMENT: return "argument";
    case RM_ERROR_BUS: return "bus";
    case RM_ERROR_ID: return "id";
    case RM_ERROR_RATIO: return "ratio";
    case RM_ERROR_BIAS_TIMEOUT: return "bias_timeout";
    case RM_ERROR_CAL_FAIL: return "cal_fail";
    case RM_ERROR_NO_LOCK: return "no_lock";
    case RM_ERROR_LOST_LOCK: return "lost_lock";
    case RM_ERROR_NO_REFERENCE: return "no_reference";
    case RM_ERROR_STATE: return "state";
    case RM_ERROR_TIMEOUT: return "timeout";
    }
    return "unknown";
}

const char *rm_state_name(rm_state state)
{
    switch (state) {
    case RM_STATE_OFF: return "OFF";
    case RM_STATE_BIAS: return "BIAS";
    case RM_STATE_SEARCH: return "SEARCH";
    case RM_STATE_INJECT: return "INJECT";
    case RM_STATE_TRACK: return "TRACK";
    case RM_STATE_MANUAL: return "MANUAL";
    case RM_STATE_FAIL: return "FAIL";
    }
    return "unknown";
}
