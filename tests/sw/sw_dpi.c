#include <pthread.h>
#include <stdarg.h>
#include <stdint.h>
#include <stdio.h>
#include <string.h>

#include "ring_multiplier_hal.h"
#include "sw_test.h"

/* exported tasks cannot wait in Verilator, so the bring-up code runs in a
   thread of its own and hands each access to the simulation, which polls for
   it every pclk cycle. Only one side runs at a time, which keeps the runs
   repeatable. */

enum { REQUEST_READ = 1, REQUEST_WRITE = 2, REQUEST_DELAY = 3, REQUEST_PROBE = 4, REQUEST_DONE = 5 };
enum { TURN_SOFTWARE, TURN_SIMULATION };

static pthread_mutex_t mutex = PTHREAD_MUTEX_INITIALIZER;
static pthread_cond_t changed = PTHREAD_COND_INITIALIZER;
static pthread_t thread;
static int turn = TURN_SOFTWARE;
static int request_kind;
static uint32_t request_address;
static uint32_t request_data;
static uint32_t reply_data;
static int reply_error;
static char case_name[64];

static uint32_t exchange(int kind, uint32_t address, uint32_t data, int *error)
{
    uint32_t value;

    pthread_mutex_lock(&mutex);
    request_kind = kind;
    request_address = address;
    request_data = data;
    turn = TURN_SIMULATION;
    pthread_cond_broadcast(&changed);
    while (turn != TURN_SOFTWARE)
        pthread_cond_wait(&changed, &mutex);
    value = reply_data;
    if (error)
        *error = reply_error;
    pthread_mutex_unlock(&mutex);
    return value;
}

/* hardware access layer */
bool rm_hal_read(uint32_t offset, uint32_t *value)
{
    int error;
    *value = exchange(REQUEST_READ, offset, 0, &error);
    return !error;
}

bool rm_hal_write(uint32_t offset, uint32_t value)
{
    int error;
    exchange(REQUEST_WRITE, offset, value, &error);
    return !error;
}

void rm_hal_delay(uint32_t reference_cycles)
{
    exchange(REQUEST_DELAY, 0, reference_cycles, NULL);
}

uint32_t probe(int what)
{
    return exchange(REQUEST_PROBE, (uint32_t)what, 0, NULL);
}

/* results */
#define REPORT_LINES 32
#define LINE_LENGTH 512

static char reports[REPORT_LINES][LINE_LENGTH];
static int report_count;
static char notes[LINE_LENGTH];
static int checks;
static int failures;

static void add_line(const char *line)
{
    if (report_count < REPORT_LINES)
        snprintf(reports[report_count++], LINE_LENGTH, "%s", line);
}

void check(bool condition, const char *format, ...)
{
    char text[LINE_LENGTH];
    va_list arguments;
    size_t used;

    checks++;
    if (condition)
        return;
    failures++;
    va_start(arguments, format);
    vsnprintf(text, sizeof text, format, arguments);
    va_end(arguments);
    used = strlen(notes);
    snprintf(notes + used, sizeof notes - used, "%s%s", used ? "; " : "", text);
}

void report_value(const char *name, const char *format, ...)
{
    char value[LINE_LENGTH / 2];
    char line[LINE_LENGTH];
    va_list arguments;

    va_start(arguments, format);
    vsnprintf(value, sizeof value, format, arguments);
    va_end(arguments);
    snprintf(line, sizeof line, "%s = %s", name, value);
    add_line(line);
}

void report_case(const char *name)
{
    char line[LINE_LENGTH + 64];

    if (failures == 0)
        snprintf(line, sizeof line, "case %s: pass (%d checks)", name, checks);
    else
        snprintf(line, sizeof line, "case %s: fail (%s)", name, notes);
    add_line(line);
    checks = 0;
    failures = 0;
    notes[0] = '\0';
}

/* thread of the bring-up code */
static void *software(void *unused)
{
    (void)unused;
    run_case(case_name);
    pthread_mutex_lock(&mutex);
    request_kind = REQUEST_DONE;
    turn = TURN_SIMULATION;
    pthread_cond_broadcast(&changed);
    pthread_mutex_unlock(&mutex);
    return NULL;
}

/* imported by sw_tb.sv */
int sw_start(const char *name)
{
    snprintf(case_name, sizeof case_name, "%s", name);
    return pthread_create(&thread, NULL, software, NULL) == 0;
}

int sw_poll(int *address, int *data)
{
    int kind;

    pthread_mutex_lock(&mutex);
    while (turn != TURN_SIMULATION)
        pthread_cond_wait(&changed, &mutex);
    kind = request_kind;
    *address = (int)request_address;
    *data = (int)request_data;
    pthread_mutex_unlock(&mutex);
    if (kind == REQUEST_DONE)
        pthread_join(thread, NULL);
    return kind;
}

void sw_reply(int data, int error)
{
    pthread_mutex_lock(&mutex);
    reply_data = (uint32_t)data;
    reply_error = error;
    turn = TURN_SOFTWARE;
    pthread_cond_broadcast(&changed);
    pthread_mutex_unlock(&mutex);
}

int sw_report_count(void)
{
    return report_count;
}

const char *sw_report(int index)
{
    return index >= 0 && index < report_count ? reports[index] : "";
}
