/* ravspread bring-up driver */

#include <ctype.h>
#include <dlfcn.h>
#include <errno.h>
#include <math.h>
#include <pthread.h>
#include <stdarg.h>
#include <stdbool.h>
#include <stdint.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>
#include <sys/resource.h>

#include <ngspice/sharedspice.h>

#include "ravspread_regs.h"

#define REFERENCE_HZ 250e6
#define PERIOD (1.0 / REFERENCE_HZ)
#define FOUT_MIN 2.4e9
#define FOUT_MAX 3.6e9
/* A FOUT below this was typed in GHz or MHz */
#define FOUT_UNIT_FLOOR 1e6
#define SPREAD_MAX 1.0
#define FRACTION_ONE 65536.0
#define TABLE_BYTES 65536

/* Sequence lengths, in reference cycles */
#define RESET_CYCLES 4
#define RELEASE_CYCLES 4
#define POLL_CYCLES 64
/* Longer than the logic's own 4000-cycle time-out, so that its cause 3 is seen first */
#define LOCK_TIMEOUT_CYCLES 4500
/* One and a half modulation periods of 8064 cycles and the 0.5 us averaging window, so that the period can be read
   between two like crossings of the averaged frequency */
#define TAIL_CYCLES 12288
#define TAIL_POLL_CYCLES 256

/* Read data is taken from the last time point inside this window of the bus cycle, after the lines have
   crossed their bridges and before the sampling edge can change the register */
#define READ_OPEN 1e-9
#define READ_CLOSE 0.25e-9
/* An access is complete once the simulation is this far past the sampling edge, which the reference's
   bridge can place up to one time step late */
#define EDGE_MARGIN 1e-9

/* Bus word: bit 0 rst_n, then din[3] upwards */
#define LINE_RST_N (1u << 0)
#define LINE_SEL (1u << 1)
#define LINE_WRITE (1u << 2)
#define LINE_ADDR_SHIFT 3
#define LINE_DATA_SHIFT 10
#define BUS_LINES 26

#define MAX_SEGMENTS 4096
#define READ_BITS 16

/* Phase record: accepted points at least this far apart */
#define RECORD_STEP 1e-9

typedef int (*init_fn)(SendChar *, SendStat *, ControlledExit *, SendData *, SendInitData *, BGThreadRunning *,
                       void *);
typedef int (*init_sync_fn)(GetVSRCData *, GetISRCData *, GetSyncData *, int *, void *);
typedef int (*command_fn)(char *);

enum access { IDLE, WAIT, WRITE, READ };

struct segment {
    double start;
    uint32_t lines;
};

struct operation {
    enum access kind;
    bool active;
    double done_at;
    double read_open, read_close;
    bool captured;
    unsigned value;
    unsigned band_lines, code_lines;
    bool lock_line;
    double finished, phase;
};

static struct {
    pthread_mutex_t mutex;
    pthread_cond_t wake, done;
    struct segment segments[MAX_SEGMENTS];
    int count;
    double evaluated, accepted;
    struct operation op;
    bool released, ended, failed;
    char failure[512];
    double vdd;
    int time_index, phase_index, lock_index, calfail_index;
    int read_index[READ_BITS], band_index[5], code_index[3];
    bool lock_high;
    double lock_rose, lock_fell;
    FILE *log;
    bool recording;
    double *record_time, *record_phase;
    size_t record_count, record_size;
    double spread_start;
} sim = {
    .mutex = PTHREAD_MUTEX_INITIALIZER,
    .wake = PTHREAD_COND_INITIALIZER,
    .done = PTHREAD_COND_INITIALIZER,
    .time_index = -1,
    .lock_rose = -1.0,
    .lock_fell = -1.0,
    .spread_start = -1.0,
};

static const char *state_names[] = {
    "off", "start", "settle", "band settle", "band count", "gain settle", "gain count", "trim",
    "lock wait", "running", "fail", "manual", "12", "13", "14", "15",
};

static const char *cause_names[] = {
    "none",
    "the band search ended at an end of the bank that does not reach the target",
    "the gain count difference or the pump code is out of range",
    "lock was not seen within 4000 reference cycles",
};

static uint32_t bus_lines = 0;
static long cycle_now = 0;

static void report(const char *format, ...)
{
    va_list args;

    va_start(args, format);
    fputs("bringup: ", stdout);
    vprintf(format, args);
    fputc('\n', stdout);
    fflush(stdout);
    va_end(args);
}

static int refuse(const char *format, ...)
{
    va_list args;

    va_start(args, format);
    fputs("bringup: error: ", stderr);
    vfprintf(stderr, format, args);
    fputc('\n', stderr);
    va_end(args);
    return 2;
}

static void step(double at, const char *format, ...)
{
    va_list args;

    va_start(args, format);
    printf("bringup: %9.3f us  ", at * 1e6);
    vprintf(format, args);
    fputc('\n', stdout);
    fflush(stdout);
    va_end(args);
}

/* Input checks */

static bool parse_number(const char *text, double *value)
{
    char *end;
    double parsed;

    if (text == NULL || *text == '\0')
        return false;
    /* Plain decimal only: strtod would also take nan, inf, hex and leading blanks */
    for (const char *p = text; *p; p++)
        if (!isdigit((unsigned char) *p) && !strchr("+-.eE", *p))
            return false;
    errno = 0;
    parsed = strtod(text, &end);
    if (end == text || *end != '\0' || errno == ERANGE || !isfinite(parsed))
        return false;
    *value = parsed;
    return true;
}

/* N in units of 2^-16, rounded half up, so a fraction that rounds to 65536 carries into the integer */
static long ratio_word(double fout)
{
    return (long) floor(fout / REFERENCE_HZ * FRACTION_ONE + 0.5);
}

static void table_name(char *name, size_t size, long ratio, double spread)
{
    snprintf(name, size, "profile_n%ld.%04lx_s%.3f.hex", ratio >> 16, ratio & 0xFFFF, spread);
}

static int read_table(const char *path, int16_t *entries)
{
    static char text[TABLE_BYTES + 1];
    FILE *file = fopen(path, "rb");
    size_t length;
    int line = 0;
    char *cursor;

    if (file == NULL)
        return refuse("no profile table %s (%s)", path, strerror(errno));
    length = fread(text, 1, TABLE_BYTES + 1, file);
    fclose(file);
    if (length > TABLE_BYTES)
        return refuse("%s is longer than %d bytes", path, TABLE_BYTES);
    text[length] = '\0';
    if (strlen(text) != length)
        return refuse("%s holds a NUL byte", path);

    cursor = text;
    while (*cursor) {
        char *end = strchr(cursor, '\n');
        char *first, *last;
        size_t width;

        if (end == NULL)
            end = cursor + strlen(cursor);
        line++;
        first = cursor;
        last = end;
        while (first < last && isspace((unsigned char) *first))
            first++;
        while (last > first && isspace((unsigned char) last[-1]))
            last--;
        width = (size_t) (last - first);
        if (line > (int) RAVSPREAD_TABLE_ENTRIES)
            return refuse("%s has more than %u lines", path, RAVSPREAD_TABLE_ENTRIES);
        for (size_t i = 0; i < width; i++)
            if (!isxdigit((unsigned char) first[i]))
                width = 0;
        if (width != 4)
            return refuse("%s line %d: '%.*s' is not four hex digits", path, line, (int) (end - cursor), cursor);
        entries[line - 1] = (int16_t) (uint16_t) strtoul(first, NULL, 16);
        if (entries[line - 1] == INT16_MIN)
            return refuse("%s line %d: 8000 has no negation for the second half", path, line);
        cursor = *end ? end + 1 : end;
    }
    if (line != (int) RAVSPREAD_TABLE_ENTRIES)
        return refuse("%s has %d lines, expected %u", path, line, RAVSPREAD_TABLE_ENTRIES);
    return 0;
}

/* ngspice callbacks */

static void fail_locked(const char *format, ...)
{
    va_list args;

    if (sim.failed)
        return;
    sim.failed = true;
    va_start(args, format);
    vsnprintf(sim.failure, sizeof sim.failure, format, args);
    va_end(args);
}

static bool error_line(const char *text)
{
    static const char *patterns[] = {"timestep too small", "simulation(s) aborted", "interrupted due to error",
                                     "no such command", "unable to open"};
    char lower[512];
    size_t i;

    for (i = 0; text[i] && i < sizeof lower - 1; i++)
        lower[i] = (char) tolower((unsigned char) text[i]);
    lower[i] = '\0';
    if (strncmp(lower, "stderr ", 7) == 0 || strncmp(lower, "stdout ", 7) == 0)
        memmove(lower, lower + 7, strlen(lower + 7) + 1);
    while (lower[0] == ' ')
        memmove(lower, lower + 1, strlen(lower));
    if (strncmp(lower, "error", 5) == 0 || strncmp(lower, "fatal", 5) == 0)
        return true;
    for (i = 0; i < sizeof patterns / sizeof patterns[0]; i++)
        if (strstr(lower, patterns[i]))
            return true;
    return false;
}

static int on_print(char *text, int id, void *user)
{
    (void) id;
    (void) user;
    if (sim.log)
        fprintf(sim.log, "%s\n", text);
    if (error_line(text)) {
        pthread_mutex_lock(&sim.mutex);
        fail_locked("ngspice: %s", text);
        pthread_mutex_unlock(&sim.mutex);
    }
    return 0;
}

static int on_status(char *text, int id, void *user)
{
    (void) text;
    (void) id;
    (void) user;
    return 0;
}

static int on_exit_request(int status, NG_BOOL immediate, NG_BOOL quit, int id, void *user)
{
    (void) immediate;
    (void) id;
    (void) user;
    pthread_mutex_lock(&sim.mutex);
    if (!quit)
        fail_locked("ngspice stopped with status %d", status);
    sim.ended = true;
    pthread_cond_broadcast(&sim.done);
    pthread_mutex_unlock(&sim.mutex);
    return 0;
}

static int on_thread(NG_BOOL exited, int id, void *user)
{
    (void) id;
    (void) user;
    if (exited) {
        pthread_mutex_lock(&sim.mutex);
        sim.ended = true;
        pthread_cond_broadcast(&sim.done);
        pthread_mutex_unlock(&sim.mutex);
    }
    return 0;
}

static bool named(const char *vector, const char *node)
{
    size_t length = strlen(node);

    if (strncasecmp(vector, "v(", 2) == 0)
        return strncasecmp(vector + 2, node, length) == 0 && strcmp(vector + 2 + length, ")") == 0;
    return strcasecmp(vector, node) == 0;
}

static int on_init(pvecinfoall all, int id, void *user)
{
    char node[16];

    (void) id;
    (void) user;
    pthread_mutex_lock(&sim.mutex);
    sim.time_index = sim.phase_index = sim.lock_index = sim.calfail_index = -1;
    for (int bit = 0; bit < READ_BITS; bit++)
        sim.read_index[bit] = -1;
    for (int bit = 0; bit < 5; bit++)
        sim.band_index[bit] = -1;
    for (int bit = 0; bit < 3; bit++)
        sim.code_index[bit] = -1;
    for (int i = 0; i < all->veccount; i++) {
        const char *name = all->vecs[i]->vecname;

        if (strcasecmp(name, "time") == 0)
            sim.time_index = i;
        else if (named(name, "ophase"))
            sim.phase_index = i;
        else if (named(name, "lockflag"))
            sim.lock_index = i;
        else if (named(name, "calfail"))
            sim.calfail_index = i;
        for (int bit = 0; bit < READ_BITS; bit++) {
            snprintf(node, sizeof node, "rd%d", bit);
            if (named(name, node))
                sim.read_index[bit] = i;
        }
        for (int bit = 0; bit < 5; bit++) {
            snprintf(node, sizeof node, "b%d", bit);
            if (named(name, node))
                sim.band_index[bit] = i;
        }
        for (int bit = 0; bit < 3; bit++) {
            snprintf(node, sizeof node, "c%d", bit);
            if (named(name, node))
                sim.code_index[bit] = i;
        }
    }
    bool missing = sim.time_index < 0 || sim.phase_index < 0 || sim.lock_index < 0 || sim.calfail_index < 0;
    for (int bit = 0; bit < READ_BITS; bit++)
        missing = missing || sim.read_index[bit] < 0;
    for (int bit = 0; bit < 5; bit++)
        missing = missing || sim.band_index[bit] < 0;
    for (int bit = 0; bit < 3; bit++)
        missing = missing || sim.code_index[bit] < 0;
    if (missing)
        fail_locked("the deck does not save time, ophase, lockflag, calfail, rd0-rd15, b0-b4 and c0-c2");
    pthread_mutex_unlock(&sim.mutex);
    return 0;
}

static unsigned word_of(pvecvaluesall all, const int *index, int bits)
{
    unsigned word = 0;

    for (int bit = 0; bit < bits; bit++)
        if (all->vecsa[index[bit]]->creal > sim.vdd / 2)
            word |= 1u << bit;
    return word;
}

static void keep_point(double at, double phase)
{
    if (sim.record_count == sim.record_size) {
        size_t size = sim.record_size ? 2 * sim.record_size : 65536;
        double *times = realloc(sim.record_time, size * sizeof *times);
        double *phases;

        if (times == NULL) {
            fail_locked("no memory for the phase record");
            return;
        }
        sim.record_time = times;
        phases = realloc(sim.record_phase, size * sizeof *phases);
        if (phases == NULL) {
            fail_locked("no memory for the phase record");
            return;
        }
        sim.record_phase = phases;
        sim.record_size = size;
    }
    sim.record_time[sim.record_count] = at;
    sim.record_phase[sim.record_count] = phase;
    sim.record_count++;
}

/* The simulation thread stops here, at an accepted time point, whenever the driver owes its next access */
static int on_data(pvecvaluesall all, int count, int id, void *user)
{
    double now;
    bool lock;

    (void) count;
    (void) id;
    (void) user;
    pthread_mutex_lock(&sim.mutex);
    if (sim.time_index < 0 || sim.failed) {
        pthread_mutex_unlock(&sim.mutex);
        return 0;
    }
    now = all->vecsa[sim.time_index]->creal;
    sim.accepted = now;
    if (now > sim.evaluated)
        sim.evaluated = now;

    /* Keep the output phase */
    if (sim.recording && (sim.record_count == 0 || now >= sim.record_time[sim.record_count - 1] + RECORD_STEP))
        keep_point(now, all->vecsa[sim.phase_index]->creal);

    lock = all->vecsa[sim.lock_index]->creal > sim.vdd / 2;
    if (lock && !sim.lock_high && sim.lock_rose < 0)
        sim.lock_rose = now;
    if (!lock && sim.lock_high && sim.lock_fell < 0)
        sim.lock_fell = now;
    sim.lock_high = lock;

    if (sim.op.active && sim.op.kind == READ && now >= sim.op.read_open && now <= sim.op.read_close) {
        sim.op.value = word_of(all, sim.read_index, READ_BITS);
        sim.op.band_lines = word_of(all, sim.band_index, 5);
        sim.op.code_lines = word_of(all, sim.code_index, 3);
        sim.op.lock_line = lock;
        sim.op.captured = true;
    }
    if (sim.op.active && now >= sim.op.done_at) {
        sim.op.active = false;
        sim.op.finished = now;
        sim.op.phase = all->vecsa[sim.phase_index]->creal;
        pthread_cond_broadcast(&sim.done);
        while (!sim.op.active && !sim.released)
            pthread_cond_wait(&sim.wake, &sim.mutex);
    }
    pthread_mutex_unlock(&sim.mutex);
    return 0;
}

static int line_of(const char *name)
{
    /* vrstn, vbsel, vbwrite, vbaN, vbdN */
    if (strcasecmp(name, "vrstn") == 0)
        return 0;
    if (strcasecmp(name, "vbsel") == 0)
        return 1;
    if (strcasecmp(name, "vbwrite") == 0)
        return 2;
    if (strncasecmp(name, "vba", 3) == 0 && isdigit((unsigned char) name[3]))
        return LINE_ADDR_SHIFT + atoi(name + 3);
    if (strncasecmp(name, "vbd", 3) == 0 && isdigit((unsigned char) name[3]))
        return LINE_DATA_SHIFT + atoi(name + 3);
    return -1;
}

/* A function of time only: ngspice evaluates trial points and steps back after a rejected one */
static int on_source(double *voltage, double at, char *name, int id, void *user)
{
    int line = line_of(name);
    int low, high;

    (void) id;
    (void) user;
    pthread_mutex_lock(&sim.mutex);
    if (at > sim.evaluated)
        sim.evaluated = at;
    if (line < 0 || line >= BUS_LINES) {
        fail_locked("the deck has an external source %s that the driver does not drive", name);
        *voltage = 0.0;
        pthread_mutex_unlock(&sim.mutex);
        return 0;
    }
    low = 0;
    high = sim.count - 1;
    while (low < high) {
        int middle = (low + high + 1) / 2;

        if (sim.segments[middle].start <= at)
            low = middle;
        else
            high = middle - 1;
    }
    *voltage = (sim.segments[low].lines >> line) & 1u ? sim.vdd : 0.0;
    pthread_mutex_unlock(&sim.mutex);
    return 0;
}

/* Bus accesses */

/* The first half-cycle point after every time that ngspice has evaluated */
static long next_cycle(void)
{
    long cycle = (long) floor(sim.evaluated / PERIOD - 0.5) + 1;

    while ((cycle + 0.5) * PERIOD <= sim.evaluated)
        cycle++;
    return cycle;
}

static bool drive(double at, uint32_t lines)
{
    while (sim.count > 1 && sim.segments[sim.count - 1].start >= at)
        sim.count--;
    if (sim.count >= MAX_SEGMENTS) {
        fail_locked("more than %d bus changes", MAX_SEGMENTS);
        return false;
    }
    sim.segments[sim.count].start = at;
    sim.segments[sim.count].lines = lines;
    sim.count++;
    return true;
}

/* Place one access at the next cycle, hand it to the simulation and wait until it is complete */
static bool perform(enum access kind, unsigned addr, unsigned data, long cycles, struct operation *result)
{
    long cycle;
    double start;

    pthread_mutex_lock(&sim.mutex);
    if (sim.failed || sim.ended) {
        pthread_mutex_unlock(&sim.mutex);
        return false;
    }
    cycle = next_cycle();
    start = (cycle + 0.5) * PERIOD;
    memset(&sim.op, 0, sizeof sim.op);
    sim.op.kind = kind;
    if (kind == WAIT) {
        sim.op.done_at = (cycle + cycles) * PERIOD;
    } else if (kind == IDLE) {
        drive(start, bus_lines);
        sim.op.done_at = (cycle + 1) * PERIOD + EDGE_MARGIN;
    } else {
        uint32_t lines = (bus_lines & LINE_RST_N) | LINE_SEL | ((uint32_t) (addr & 0x7Fu) << LINE_ADDR_SHIFT);

        if (kind == WRITE)
            lines |= LINE_WRITE | ((uint32_t) (data & 0xFFFFu) << LINE_DATA_SHIFT);
        else
            lines |= bus_lines & (0xFFFFu << LINE_DATA_SHIFT);
        drive(start, lines);
        bus_lines = lines & ~(LINE_SEL | LINE_WRITE);
        drive(start + PERIOD, bus_lines);
        sim.op.read_open = start + READ_OPEN;
        sim.op.read_close = (cycle + 1) * PERIOD - READ_CLOSE;
        sim.op.done_at = (cycle + 1) * PERIOD + EDGE_MARGIN;
    }
    if (sim.failed) {
        pthread_mutex_unlock(&sim.mutex);
        return false;
    }
    sim.op.active = true;
    cycle_now = cycle;
    pthread_cond_broadcast(&sim.wake);
    while (sim.op.active && !sim.ended && !sim.failed)
        pthread_cond_wait(&sim.done, &sim.mutex);
    if (sim.op.active) {
        if (!sim.failed)
            fail_locked("the simulation ended at %.4f us, before the access at %.4f us was complete",
                        sim.accepted * 1e6, start * 1e6);
        pthread_mutex_unlock(&sim.mutex);
        return false;
    }
    if (kind == READ && !sim.op.captured) {
        fail_locked("no time point inside the read window at %.4f us", start * 1e6);
        pthread_mutex_unlock(&sim.mutex);
        return false;
    }
    if (result)
        *result = sim.op;
    pthread_mutex_unlock(&sim.mutex);
    return true;
}

static bool bus_write(unsigned addr, unsigned data)
{
    return perform(WRITE, addr, data, 0, NULL);
}

static bool bus_read(unsigned addr, struct operation *result)
{
    return perform(READ, addr, 0, 0, result);
}

static bool wait_cycles(long cycles)
{
    return perform(WAIT, 0, 0, cycles, NULL);
}

static bool reset_line(bool high)
{
    bus_lines = high ? (bus_lines | LINE_RST_N) : (bus_lines & ~LINE_RST_N);
    return perform(IDLE, 0, 0, 0, NULL);
}

static double start_of(long cycle)
{
    return (cycle + 0.5) * PERIOD;
}

static void print_status(double at, unsigned status)
{
    step(at, "STATUS 0x%04x: state %u %s, lock %u, cal_fail %u, loss_seen %u", status,
         RAVSPREAD_STATUS_STATE(status), state_names[RAVSPREAD_STATUS_STATE(status)],
         (status & RAVSPREAD_STATUS_LOCK) ? 1u : 0u, (status & RAVSPREAD_STATUS_CAL_FAIL) ? 1u : 0u,
         (status & RAVSPREAD_STATUS_LOSS_SEEN) ? 1u : 0u);
}

static bool write_checked(const char *name, unsigned addr, unsigned value, unsigned mask)
{
    struct operation read;

    if (!bus_write(addr, value))
        return false;
    step(start_of(cycle_now), "write %-11s 0x%02x = 0x%04x", name, addr, value);
    if (!bus_read(addr, &read))
        return false;
    if ((read.value & mask) != (value & mask)) {
        step(start_of(cycle_now), "read  %-11s 0x%02x = 0x%04x, expected 0x%04x", name, addr, read.value,
             value & mask);
        pthread_mutex_lock(&sim.mutex);
        fail_locked("%s read back 0x%04x after a write of 0x%04x, so the bus lines are crossed", name, read.value,
                    value);
        pthread_mutex_unlock(&sim.mutex);
        return false;
    }
    return true;
}

struct request {
    double fout, spread, vdd, step;
    long ratio, tail_cycles;
    const char *deck, *tables, *library, *log, *raw, *record;
    int16_t table[RAVSPREAD_TABLE_ENTRIES];
};

enum outcome { LOCKED, NOT_LOCKED, BROKEN };

static enum outcome sequence(const struct request *request)
{
    struct operation read;
    unsigned control = RAVSPREAD_CONTROL_ENABLE;
    long enabled, locked_cycle = -1;
    double enable_at, last_time, last_phase;
    unsigned status = 0;

    /* Reset the logic */
    step(0.0, "rst_n low");
    if (!wait_cycles(RESET_CYCLES) || !reset_line(true))
        return BROKEN;
    step(start_of(cycle_now), "rst_n high");
    if (!wait_cycles(RELEASE_CYCLES))
        return BROKEN;

    /* Program the ratio */
    if (!write_checked("RATIO_INT", RAVSPREAD_RATIO_INT, (unsigned) (request->ratio >> 16), RAVSPREAD_RATIO_INT_MASK)
        || !write_checked("RATIO_FRAC", RAVSPREAD_RATIO_FRAC, (unsigned) (request->ratio & 0xFFFF), 0xFFFFu)
        || !write_checked("GAIN_TARGET", RAVSPREAD_GAIN_TARGET, RAVSPREAD_GAIN_TARGET_DEFAULT,
                          RAVSPREAD_GAIN_TARGET_MASK))
        return BROKEN;

    /* Load the profile table */
    if (request->spread > 0) {
        double first = 0.0;

        for (unsigned entry = 0; entry < RAVSPREAD_TABLE_ENTRIES; entry++) {
            if (!bus_write(RAVSPREAD_TABLE + entry, (uint16_t) request->table[entry]))
                return BROKEN;
            if (entry == 0)
                first = start_of(cycle_now);
        }
        step(first, "write TABLE       0x%02x-0x%02x, %u entries, the last at %.3f us", RAVSPREAD_TABLE,
             RAVSPREAD_TABLE + RAVSPREAD_TABLE_ENTRIES - 1, RAVSPREAD_TABLE_ENTRIES, start_of(cycle_now) * 1e6);
    }

    /* Enable and poll for lock */
    if (!bus_write(RAVSPREAD_CONTROL, control))
        return BROKEN;
    enabled = cycle_now;
    enable_at = start_of(enabled);
    step(enable_at, "write CONTROL     0x%02x = 0x%04x (enable)", RAVSPREAD_CONTROL, control);
    for (int poll = 0; poll * POLL_CYCLES <= LOCK_TIMEOUT_CYCLES; poll++) {
        if (!wait_cycles(POLL_CYCLES) || !bus_read(RAVSPREAD_STATUS, &read))
            return BROKEN;
        status = read.value;
        print_status(start_of(cycle_now), status);
        if ((status & RAVSPREAD_STATUS_LOCK) != (read.lock_line ? RAVSPREAD_STATUS_LOCK : 0u)) {
            pthread_mutex_lock(&sim.mutex);
            fail_locked("STATUS.lock is %u but the lock line is %u", status & 1u, read.lock_line ? 1u : 0u);
            pthread_mutex_unlock(&sim.mutex);
            return BROKEN;
        }
        if (status & (RAVSPREAD_STATUS_LOCK | RAVSPREAD_STATUS_CAL_FAIL)) {
            locked_cycle = cycle_now;
            break;
        }
        if (cycle_now - enabled >= LOCK_TIMEOUT_CYCLES)
            break;
    }

    /* Report the end of calibration */
    if (locked_cycle < 0)
        step(start_of(cycle_now), "time-out: no lock or cal_fail %ld reference cycles after enable",
             cycle_now - enabled);
    else if (status & RAVSPREAD_STATUS_CAL_FAIL)
        step(start_of(locked_cycle), "cal_fail, cause %u: %s", RAVSPREAD_STATUS_CAUSE(status),
             cause_names[RAVSPREAD_STATUS_CAUSE(status)]);
    else
        step(start_of(locked_cycle), "lock at the poll %ld reference cycles after enable; the lock line rose at "
             "%.4f us, %.3f us after enable", locked_cycle - enabled, sim.lock_rose * 1e6,
             (sim.lock_rose - enable_at) * 1e6);
    if (!bus_read(RAVSPREAD_RESULT, &read))
        return BROKEN;
    step(start_of(cycle_now), "RESULT 0x%04x: band %u, pump code %u", read.value, RAVSPREAD_RESULT_BAND(read.value),
         RAVSPREAD_RESULT_CODE(read.value));
    if (locked_cycle < 0 || (status & RAVSPREAD_STATUS_CAL_FAIL))
        return NOT_LOCKED;
    if (RAVSPREAD_RESULT_BAND(read.value) != read.band_lines || RAVSPREAD_RESULT_CODE(read.value) != read.code_lines) {
        pthread_mutex_lock(&sim.mutex);
        fail_locked("RESULT gives band %u and code %u but the lines give band %u and code %u",
                    RAVSPREAD_RESULT_BAND(read.value), RAVSPREAD_RESULT_CODE(read.value), read.band_lines,
                    read.code_lines);
        pthread_mutex_unlock(&sim.mutex);
        return BROKEN;
    }

    /* Start spread and keep polling */
    if (request->spread > 0) {
        control |= RAVSPREAD_CONTROL_SPREAD_EN;
        if (!bus_write(RAVSPREAD_CONTROL, control))
            return BROKEN;
        sim.spread_start = (cycle_now + 1) * PERIOD;
        step(start_of(cycle_now), "write CONTROL     0x%02x = 0x%04x (enable, spread_en)", RAVSPREAD_CONTROL,
             control);
    }
    last_time = read.finished;
    last_phase = read.phase;
    for (long tail = 0; tail < request->tail_cycles; tail += TAIL_POLL_CYCLES) {
        double offset;

        if (!wait_cycles(TAIL_POLL_CYCLES) || !bus_read(RAVSPREAD_STATUS, &read))
            return BROKEN;
        status = read.value;
        offset = (read.phase - last_phase) / (read.finished - last_time);
        print_status(start_of(cycle_now), status);
        step(start_of(cycle_now), "output %+8.3f MHz (%+.4f%%) from N x fref, mean since the last poll",
             offset / 1e6, offset / request->fout * 100);
        last_time = read.finished;
        last_phase = read.phase;
        if (!(status & RAVSPREAD_STATUS_LOCK) || (status & RAVSPREAD_STATUS_LOSS_SEEN)) {
            step(start_of(cycle_now), "lock lost after lock");
            return NOT_LOCKED;
        }
    }
    if (sim.lock_fell >= 0) {
        step(sim.lock_fell, "the lock line fell");
        return NOT_LOCKED;
    }
    step(start_of(cycle_now), "lock held for %ld reference cycles after lock, loss_seen clear",
         cycle_now - locked_cycle);
    return LOCKED;
}

/* Phase record */

static int write_record(const struct request *request)
{
    FILE *file = fopen(request->record, "w");

    if (file == NULL)
        return refuse("cannot write the phase record %s (%s)", request->record, strerror(errno));
    fprintf(file, "# ravspread bring-up phase record\n");
    fprintf(file, "# fout_hz %.9g\n", request->fout);
    fprintf(file, "# programmed_hz %.9g\n", request->ratio / FRACTION_ONE * REFERENCE_HZ);
    fprintf(file, "# spread_pct %.6g\n", request->spread);
    fprintf(file, "# spread_start_s %.10e\n", sim.spread_start);
    fprintf(file, "# time_s phase_cycles\n");
    for (size_t i = 0; i < sim.record_count; i++)
        fprintf(file, "%.10e %.10e\n", sim.record_time[i], sim.record_phase[i]);
    if (fclose(file) != 0)
        return refuse("cannot write the phase record %s", request->record);
    report("phase record of %zu points written to %s", sim.record_count, request->record);
    return 0;
}

/* Driver */

static void usage(void)
{
    fputs("usage: bringup [--check] --fout HZ --spread PERCENT [--deck FILE] [--tables DIR] [--vdd V]\n"
          "               [--step S] [--log FILE] [--raw FILE] [--record FILE] [--ngspice LIBRARY]\n"
          "               [--tail-cycles N]\n", stderr);
}

static void *symbol(void *library, const char *name)
{
    void *found = dlsym(library, name);

    if (found == NULL)
        fprintf(stderr, "bringup: error: libngspice has no %s\n", name);
    return found;
}

int main(int argc, char **argv)
{
    struct request request = {.vdd = 0.7, .step = 0.5e-9, .tail_cycles = TAIL_CYCLES,
                              .library = "/usr/local/lib/libngspice.so", .log = "ngspice.log"};
    const char *fout_text = NULL, *spread_text = NULL, *vdd_text = NULL, *step_text = NULL, *tail_text = NULL;
    bool check = false;
    char name[128], path[4096], command[256];
    void *library;
    init_fn init;
    init_sync_fn init_sync;
    command_fn run_command;
    enum outcome outcome;
    struct rusage usage_now;
    long stop_cycles;

    /* Read the options */
    for (int i = 1; i < argc; i++) {
        const char **value = NULL;

        if (strcmp(argv[i], "--check") == 0) {
            check = true;
            continue;
        }
        if (strcmp(argv[i], "--fout") == 0)
            value = &fout_text;
        else if (strcmp(argv[i], "--spread") == 0)
            value = &spread_text;
        else if (strcmp(argv[i], "--deck") == 0)
            value = &request.deck;
        else if (strcmp(argv[i], "--tables") == 0)
            value = &request.tables;
        else if (strcmp(argv[i], "--vdd") == 0)
            value = &vdd_text;
        else if (strcmp(argv[i], "--step") == 0)
            value = &step_text;
        else if (strcmp(argv[i], "--log") == 0)
            value = &request.log;
        else if (strcmp(argv[i], "--ngspice") == 0)
            value = &request.library;
        else if (strcmp(argv[i], "--tail-cycles") == 0)
            value = &tail_text;
        else if (strcmp(argv[i], "--raw") == 0)
            value = &request.raw;
        else if (strcmp(argv[i], "--record") == 0)
            value = &request.record;
        if (value == NULL || i + 1 >= argc) {
            usage();
            return refuse("unknown option or missing value: %s", argv[i]);
        }
        *value = argv[++i];
    }

    /* Check FOUT and SPREAD */
    if (fout_text == NULL || spread_text == NULL) {
        usage();
        return refuse("--fout and --spread are required");
    }
    if (!parse_number(fout_text, &request.fout))
        return refuse("FOUT '%s' is not a number", fout_text);
    if (request.fout < FOUT_UNIT_FLOOR)
        return refuse("FOUT %s reads as %g Hz; FOUT is in Hz, for example 3.0e9 for 3.0 GHz", fout_text,
                      request.fout);
    if (!(request.fout >= FOUT_MIN && request.fout <= FOUT_MAX))
        return refuse("FOUT %g GHz is outside %g to %g GHz", request.fout / 1e9, FOUT_MIN / 1e9, FOUT_MAX / 1e9);
    if (!parse_number(spread_text, &request.spread))
        return refuse("SPREAD '%s' is not a number", spread_text);
    if (!(request.spread >= 0 && request.spread <= SPREAD_MAX))
        return refuse("SPREAD %g%% is outside 0 to %g%%", request.spread, SPREAD_MAX);
    request.ratio = ratio_word(request.fout);
    report("ratio %ld + 0x%04lx/65536 (N = %.6f) for FOUT %.6f GHz, programmed %.6f GHz", request.ratio >> 16,
           request.ratio & 0xFFFF, request.ratio / FRACTION_ONE, request.fout / 1e9,
           request.ratio / FRACTION_ONE * REFERENCE_HZ / 1e9);
    report("spread %.3f%%%s", request.spread, request.spread > 0 ? "" : " (spread off, no table)");
    table_name(name, sizeof name, request.ratio, request.spread);
    if (request.spread > 0)
        report("table %s", name);
    if (check)
        return 0;

    /* Check the run's own inputs before anything is written */
    if (vdd_text && (!parse_number(vdd_text, &request.vdd) || request.vdd <= 0))
        return refuse("--vdd '%s' is not a positive number", vdd_text);
    if (step_text && (!parse_number(step_text, &request.step) || request.step <= 0 || request.step > PERIOD / 4))
        return refuse("--step '%s' is not a number between 0 and a quarter of the reference period", step_text);
    if (tail_text) {
        double tail;

        if (!parse_number(tail_text, &tail) || tail < 0 || tail > 1e5 || tail != floor(tail))
            return refuse("--tail-cycles '%s' is not a whole number up to 100000", tail_text);
        request.tail_cycles = (long) tail;
    }
    if (request.spread > 0) {
        if (request.tables == NULL)
            return refuse("a spread needs --tables, the folder of profile tables");
        snprintf(path, sizeof path, "%s/%s", request.tables, name);
        if (read_table(path, request.table) != 0)
            return 2;
        int16_t low = request.table[0], high = request.table[0];
        for (unsigned entry = 1; entry < RAVSPREAD_TABLE_ENTRIES; entry++) {
            low = request.table[entry] < low ? request.table[entry] : low;
            high = request.table[entry] > high ? request.table[entry] : high;
        }
        report("table %s: %u entries from %d to %d", path, RAVSPREAD_TABLE_ENTRIES, low, high);
    }
    if (request.deck == NULL)
        return refuse("--deck is required for a run");
    FILE *deck = fopen(request.deck, "r");
    if (deck == NULL)
        return refuse("cannot read the deck %s (%s)", request.deck, strerror(errno));
    fclose(deck);
    sim.vdd = request.vdd;
    sim.recording = request.record != NULL;

    /* Load ngspice */
    report("loading %s", request.library);
    library = dlopen(request.library, RTLD_NOW | RTLD_GLOBAL);
    if (library == NULL) {
        fprintf(stderr, "bringup: error: %s\n", dlerror());
        return 1;
    }
    init = (init_fn) symbol(library, "ngSpice_Init");
    init_sync = (init_sync_fn) symbol(library, "ngSpice_Init_Sync");
    run_command = (command_fn) symbol(library, "ngSpice_Command");
    if (!init || !init_sync || !run_command)
        return 1;
    sim.log = fopen(request.log, "w");
    if (sim.log == NULL) {
        fprintf(stderr, "bringup: error: cannot write %s\n", request.log);
        return 1;
    }
    setvbuf(sim.log, NULL, _IOLBF, 0);
    init(on_print, on_status, on_exit_request, on_data, on_init, on_thread, NULL);
    init_sync(on_source, NULL, NULL, NULL, NULL);
    snprintf(command, sizeof command, "source %s", request.deck);
    run_command(command);
    pthread_mutex_lock(&sim.mutex);
    bool loaded = !sim.failed;
    pthread_mutex_unlock(&sim.mutex);
    if (!loaded) {
        fprintf(stderr, "bringup: error: the deck did not load: %s; see %s\n", sim.failure, request.log);
        return 1;
    }
    report("deck %s loaded, ngspice log in %s", request.deck, request.log);

    /* Start the simulation with the reset held */
    sim.segments[0].start = -1.0;
    sim.segments[0].lines = 0;
    sim.count = 1;
    stop_cycles = 2 * (RESET_CYCLES + RELEASE_CYCLES + 2 * (6 + RAVSPREAD_TABLE_ENTRIES + 4) + LOCK_TIMEOUT_CYCLES
                       + POLL_CYCLES + request.tail_cycles + 2 * (LOCK_TIMEOUT_CYCLES / POLL_CYCLES)
                       + 2 * (request.tail_cycles / TAIL_POLL_CYCLES)) + 100;
    pthread_mutex_lock(&sim.mutex);
    sim.op.active = true;
    sim.op.kind = WAIT;
    sim.op.done_at = 0.0;
    pthread_mutex_unlock(&sim.mutex);
    snprintf(command, sizeof command, "bg_tran %.6g %.6g 0 %.6g uic", request.step, stop_cycles * PERIOD,
             request.step);
    run_command(command);

    /* Wait for the first accepted point, which completes the start-up access */
    pthread_mutex_lock(&sim.mutex);
    while (sim.op.active && !sim.ended && !sim.failed)
        pthread_cond_wait(&sim.done, &sim.mutex);
    pthread_mutex_unlock(&sim.mutex);

    outcome = sequence(&request);

    /* Release the simulation and stop it */
    pthread_mutex_lock(&sim.mutex);
    sim.released = true;
    pthread_cond_broadcast(&sim.wake);
    bool running = !sim.ended;
    double simulated = sim.accepted;
    pthread_mutex_unlock(&sim.mutex);
    if (running)
        run_command("bg_halt");
    if (request.raw) {
        snprintf(command, sizeof command, "write %s", request.raw);
        run_command(command);
    }
    if (request.record && write_record(&request) != 0)
        return 1;

    getrusage(RUSAGE_SELF, &usage_now);
    report("simulated %.4f us, %.1f CPU seconds", simulated * 1e6,
           usage_now.ru_utime.tv_sec + usage_now.ru_utime.tv_usec * 1e-6 + usage_now.ru_stime.tv_sec
               + usage_now.ru_stime.tv_usec * 1e-6);
    if (sim.failed) {
        fprintf(stdout, "bringup: FAILED: %s\n", sim.failure);
        return 1;
    }
    if (outcome != LOCKED) {
        report("FAILED: no lock");
        return 1;
    }
    report("PASS: locked at %.6f GHz with %s", request.ratio / FRACTION_ONE * REFERENCE_HZ / 1e9,
           request.spread > 0 ? "spread running" : "spread off");
    return 0;
}
