#ifndef RING_MULTIPLIER_H
#define RING_MULTIPLIER_H

#include <stdbool.h>
#include <stdint.h>

#include "ring_multiplier_regs.h"

typedef enum {
    RM_OK = 0,
    RM_ERROR_ARGUMENT = 1,
    RM_ERROR_BUS = 2,
    RM_ERROR_ID = 3,
    RM_ERROR_RATIO = 4,
    RM_ERROR_BIAS_TIMEOUT = 5,
    RM_ERROR_CAL_FAIL = 6,
    RM_ERROR_NO_LOCK = 7,
    RM_ERROR_LOST_LOCK = 8,
    RM_ERROR_NO_REFERENCE = 9,
    RM_ERROR_STATE = 10,
    RM_ERROR_TIMEOUT = 11
} rm_result;

typedef enum {
    RM_STATE_OFF = RM_STATUS_STATE_OFF,
    RM_STATE_BIAS = RM_STATUS_STATE_BIAS,
    RM_STATE_SEARCH = RM_STATUS_STATE_SEARCH,
    RM_STATE_INJECT = RM_STATUS_STATE_INJECT,
    RM_STATE_TRACK = RM_STATUS_STATE_TRACK,
    RM_STATE_MANUAL = RM_STATUS_STATE_MANUAL,
    RM_STATE_FAIL = RM_STATUS_STATE_FAIL
} rm_state;

typedef struct {
    rm_state state;
    bool locked;
    bool lost_lock;
    bool cal_fail;
    bool bias_timeout;
    uint32_t ratio;
    uint32_t code;
} rm_status;

/* bounds of the waits, in reference cycles */
#define RM_POLL_CYCLES 8u
#define RM_OFF_CYCLES 200u
#define RM_RESTART_CYCLES 200u
#define RM_BIAS_CYCLES 1500u
#define RM_SEARCH_CYCLES 1000u
#define RM_LOCK_CYCLES 2000u
#define RM_FLAG_CYCLES 8u

rm_result rm_probe(void);
rm_result rm_set_trim(uint32_t trim);
rm_result rm_set_ratio(uint32_t ratio);
rm_result rm_enable(void);
rm_result rm_disable(void);
rm_result rm_wait_bias(void);
rm_result rm_wait_search(void);
rm_result rm_wait_lock(void);
rm_result rm_read_status(rm_status *status);
rm_result rm_clear_lost_lock(void);
rm_result rm_recover(void);
rm_result rm_bring_up(uint32_t ratio, uint32_t trim);
const char *rm_result_name(rm_result result);
const char *rm_state_name(rm_state state);

#endif
