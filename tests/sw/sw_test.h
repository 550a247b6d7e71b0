#ifndef SW_TEST_H
#define SW_TEST_H

#include <stdbool.h>
#include <stdint.h>

/* probes of the testbench, numbered as in sw_tb.sv */
enum {
    PROBE_STOP_REFERENCE = 0,
    PROBE_START_REFERENCE = 1,
    PROBE_INJECTION_SEEN = 2,
    PROBE_ENABLE_SEEN = 3,
    PROBE_RATIO_PINS = 4,
    PROBE_TRIM_PINS = 5,
    PROBE_LOCKED_PIN = 6,
    PROBE_LOCK_DROPS = 7,
    PROBE_REF_EDGES = 8,
    PROBE_MISCOUNTED = 9,
    PROBE_FREQUENCY_KHZ = 10,
    PROBE_TIME_NS = 11
};

uint32_t probe(int what);
void run_case(const char *name);

void check(bool condition, const char *format, ...);
void report_value(const char *name, const char *format, ...);
void report_case(const char *name);

#endif
