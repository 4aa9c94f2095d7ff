/* =============================================================================
 * plant.c   GRIFO loop plant in the time domain
 * ============================================================================= */

#include "plant.h"

#include <ctype.h>
#include <errno.h>
#include <math.h>
#include <stdarg.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>

#define LINE_MAX_CHARS  16384
#define DIVIDER_MIN     4
#define DIVIDER_MAX     31

/* -----------------------------------------------------------------------------
 * Parameter file
 * ----------------------------------------------------------------------------- */

struct scalar_key {
    const char *name;
    size_t      offset;
    int         sign;           /* 1 positive, 0 zero or positive, -1 any */
};

#define SCALAR(name, sign) { #name, offsetof(struct grifo_params, name), sign }

static const struct scalar_key scalar_keys[] = {
    SCALAR(f_ref,          1),
    SCALAR(vdd,            1),
    SCALAR(temp,          -1),
    SCALAR(icp,            0),
    SCALAR(offset,         0),
    SCALAR(icoarse,        0),
    SCALAR(rb,             1),
    SCALAR(vpump_dc,       0),
    SCALAR(c2,             1),
    SCALAR(r3,             1),
    SCALAR(c3,             1),
    SCALAR(r6,             1),
    SCALAR(c4,             1),
    SCALAR(ccoarse,        1),
    SCALAR(pfd_reset,      0),
    SCALAR(window,         0),
    SCALAR(late_on,        0),
    SCALAR(early_on,       0),
    SCALAR(late_off,       0),
    SCALAR(early_off,      0),
    SCALAR(divider_delay,  0),
    SCALAR(vc_low,         0),
    SCALAR(vc_high,        0),
};

#define SCALARS  ((int)(sizeof scalar_keys / sizeof scalar_keys[0]))

/* slots after the scalars */
enum { SLOT_BANDS = SCALARS, SLOT_POINTS, SLOT_TABLES, SLOTS = SLOT_TABLES + 3 * GRIFO_BANDS };

enum { TABLE_VC, TABLE_F, TABLE_KF };

struct reader {
    const char *path;
    char       *error;
    size_t      size;
    int         line[SLOTS];
    int         count[SLOTS];
    double      integer[2];
};

static int fail(struct reader *reader, int line, const char *format, ...)
{
    char text[512];
    va_list args;

    va_start(args, format);
    vsnprintf(text, sizeof text, format, args);
    va_end(args);
    if (reader->error && reader->size) {
        if (line > 0)
            snprintf(reader->error, reader->size, "%s:%d: %s", reader->path, line, text);
        else
            snprintf(reader->error, reader->size, "%s: %s", reader->path, text);
    }
    return -1;
}

static const char *slot_name(int slot, char *buffer, size_t size)
{
    static const char *const suffix[] = { "vc", "f", "kf" };

    if (slot < SCALARS)
        return scalar_keys[slot].name;
    if (slot == SLOT_BANDS)
        return "bands";
    if (slot == SLOT_POINTS)
        return "band_points";
    snprintf(buffer, size, "band%d_%s", (slot - SLOT_TABLES) / 3, suffix[(slot - SLOT_TABLES) % 3]);
    return buffer;
}

/* band keys are spelt band0_vc .. band15_kf, without leading zeros */
static int table_slot(const char *key)
{
    const char *digits = key + 4;
    char *end;
    long band;

    if (strncmp(key, "band", 4) != 0 || !isdigit((unsigned char)*digits))
        return -1;
    if (digits[0] == '0' && isdigit((unsigned char)digits[1]))
        return -1;
    band = strtol(digits, &end, 10);
    if (band < 0 || band >= GRIFO_BANDS || *end != '_')
        return -1;
    if (strcmp(end, "_vc") == 0)
        return SLOT_TABLES + 3 * (int)band + TABLE_VC;
    if (strcmp(end, "_f") == 0)
        return SLOT_TABLES + 3 * (int)band + TABLE_F;
    if (strcmp(end, "_kf") == 0)
        return SLOT_TABLES + 3 * (int)band + TABLE_KF;
    return -1;
}

static int find_slot(const char *key)
{
    int slot;

    for (slot = 0; slot < SCALARS; slot++)
        if (strcmp(key, scalar_keys[slot].name) == 0)
            return slot;
    if (strcmp(key, "bands") == 0)
        return SLOT_BANDS;
    if (strcmp(key, "band_points") == 0)
        return SLOT_POINTS;
    return table_slot(key);
}

static double *slot_values(struct grifo_params *params, struct reader *reader, int slot)
{
    int band = (slot - SLOT_TABLES) / 3;

    if (slot < SCALARS)
        return (double *)((char *)params + scalar_keys[slot].offset);
    if (slot < SLOT_TABLES)
        return &reader->integer[slot - SLOT_BANDS];
    switch ((slot - SLOT_TABLES) % 3) {
    case TABLE_VC: return params->band_vc[band];
    case TABLE_F:  return params->band_f[band];
    default:       return &params->band_kf[band];
    }
}

static int is_table(int slot)
{
    return slot >= SLOT_TABLES && (slot - SLOT_TABLES) % 3 != TABLE_KF;
}

static int parse_line(struct reader *reader, struct grifo_params *params, char *text, int number)
{
    char name[64];
    char *equals, *key, *end, *token, *stop;
    int slot, count = 0, capacity;
    double *values;

    /* comment and blank */
    if ((end = strchr(text, '#')) != NULL)
        *end = '\0';
    for (key = text; isspace((unsigned char)*key); key++)
        ;
    if (*key == '\0')
        return 0;

    /* key */
    equals = strchr(key, '=');
    if (equals == NULL)
        return fail(reader, number, "expected 'key = value', got '%s'", key);
    for (end = equals; end > key && isspace((unsigned char)end[-1]); end--)
        ;
    *end = '\0';
    if (*key == '\0')
        return fail(reader, number, "no key before '='");
    for (token = key; *token; token++)
        if (isspace((unsigned char)*token))
            return fail(reader, number, "key '%s' contains a space", key);
    slot = find_slot(key);
    if (slot < 0)
        return fail(reader, number, "unknown key '%s'", key);
    if (reader->line[slot])
        return fail(reader, number, "key '%s' repeated (first on line %d)", key, reader->line[slot]);
    reader->line[slot] = number;

    /* values */
    values = slot_values(params, reader, slot);
    capacity = is_table(slot) ? GRIFO_POINTS_MAX : 1;
    for (token = equals + 1;; token = end) {
        double value;

        while (isspace((unsigned char)*token))
            token++;
        if (*token == '\0')
            break;
        for (end = token; *end && !isspace((unsigned char)*end); end++)
            ;
        if (*end)
            *end++ = '\0';

        if (count == capacity)
            return is_table(slot)
                ? fail(reader, number, "key '%s' has more than %d values", key, GRIFO_POINTS_MAX)
                : fail(reader, number, "key '%s' takes one value", key);
        if (token[strspn(token, "0123456789+-.eE")] != '\0')
            return fail(reader, number, "value '%s' of key '%s' is not a number", token, key);
        errno = 0;
        value = strtod(token, &stop);
        if (stop == token || *stop != '\0' || (errno == ERANGE && fabs(value) > 1) || !isfinite(value))
            return fail(reader, number, "value '%s' of key '%s' is not a number", token, key);
        values[count++] = value;
    }
    if (count == 0)
        return fail(reader, number, "key '%s' has no value", slot_name(slot, name, sizeof name));
    reader->count[slot] = count;
    return 0;
}

static int check_params(struct reader *reader, struct grifo_params *params, int lines)
{
    char name[64];
    int slot, band, point;

    /* every key once */
    for (slot = 0; slot < SLOTS; slot++)
        if (!reader->line[slot])
            return fail(reader, lines, "file ends without key '%s'",
                        slot_name(slot, name, sizeof name));

    /* scalars */
    for (slot = 0; slot < SCALARS; slot++) {
        double value = *slot_values(params, reader, slot);

        if (scalar_keys[slot].sign > 0 && value <= 0)
            return fail(reader, reader->line[slot], "key '%s' must be positive", scalar_keys[slot].name);
        if (scalar_keys[slot].sign == 0 && value < 0)
            return fail(reader, reader->line[slot], "key '%s' must not be negative", scalar_keys[slot].name);
    }
    if (reader->integer[0] != GRIFO_BANDS)
        return fail(reader, reader->line[SLOT_BANDS], "bands must be %d", GRIFO_BANDS);
    if (reader->integer[1] != floor(reader->integer[1]) || reader->integer[1] < 2
        || reader->integer[1] > GRIFO_POINTS_MAX)
        return fail(reader, reader->line[SLOT_POINTS], "band_points must be a whole number from 2 to %d",
                    GRIFO_POINTS_MAX);
    params->bands = GRIFO_BANDS;
    params->band_points = (int)reader->integer[1];

    /* band tables */
    for (band = 0; band < GRIFO_BANDS; band++) {
        int vc = SLOT_TABLES + 3 * band + TABLE_VC;
        int f = SLOT_TABLES + 3 * band + TABLE_F;

        if (reader->count[vc] != params->band_points)
            return fail(reader, reader->line[vc], "band%d_vc has %d values, band_points is %d",
                        band, reader->count[vc], params->band_points);
        if (reader->count[f] != params->band_points)
            return fail(reader, reader->line[f], "band%d_f has %d values, band_points is %d",
                        band, reader->count[f], params->band_points);
        for (point = 1; point < params->band_points; point++)
            if (params->band_vc[band][point] <= params->band_vc[band][point - 1])
                return fail(reader, reader->line[vc], "band%d_vc is not ascending", band);
    }
    return 0;
}

/* reads a line without its newline, and gives 1, or 0 at the end, or -1 */
static int read_line(struct reader *reader, FILE *file, char *text, size_t size, int number)
{
    size_t length = 0;
    int c;

    while ((c = getc(file)) != EOF && c != '\n') {
        if (c == '\0')
            return fail(reader, number, "line holds a NUL character");
        if (length == size - 1)
            return fail(reader, number, "line longer than %d characters", (int)size - 1);
        text[length++] = (char)c;
    }
    text[length] = '\0';
    if (ferror(file))
        return fail(reader, number, "read error");
    return c == EOF && length == 0 ? 0 : 1;
}

int grifo_params_read(const char *path, struct grifo_params *params, char *error, size_t size)
{
    struct reader reader;
    char text[LINE_MAX_CHARS];
    FILE *file;
    int number = 0, status = 0, found;

    memset(&reader, 0, sizeof reader);
    memset(params, 0, sizeof *params);
    reader.path = path;
    reader.error = error;
    reader.size = size;
    if (error && size)
        error[0] = '\0';

    file = fopen(path, "r");
    if (file == NULL)
        return fail(&reader, 0, "cannot open: %s", strerror(errno));
    while (status == 0) {
        found = read_line(&reader, file, text, sizeof text, number + 1);
        if (found <= 0) {
            status = found;
            break;
        }
        number++;
        status = parse_line(&reader, params, text, number);
    }
    fclose(file);
    if (status == 0)
        status = check_params(&reader, params, number);
    return status;
}

/* -----------------------------------------------------------------------------
 * Fine ladder
 * ----------------------------------------------------------------------------- */

/* The exponential of [[A, b], [0, 0]] dt holds the ladder's propagation phi
 * and its response gamma to a pump current held through the step. */
static void ladder_propagation(struct grifo_ladder *ladder, const struct grifo_params *p, double dt)
{
    double m[4][4] = {{0}}, term[4][4], sum[4][4], next[4][4];
    double norm = 0;
    int i, j, k, order, squarings = 0;

    /* state matrix */
    m[0][0] = -(1 / p->rb + 1 / p->r3) / p->c2;
    m[0][1] = 1 / (p->r3 * p->c2);
    m[1][0] = 1 / (p->r3 * p->c3);
    m[1][1] = -(1 / p->r3 + 1 / p->r6) / p->c3;
    m[1][2] = 1 / (p->r6 * p->c3);
    m[2][1] = 1 / (p->r6 * p->c4);
    m[2][2] = -1 / (p->r6 * p->c4);
    m[0][3] = 1 / p->c2;

    for (i = 0; i < 3; i++) {
        double row = 0;
        for (j = 0; j < 3; j++)
            row += fabs(m[i][j]) * dt;
        if (row > norm)
            norm = row;
    }
    while (norm > 0.25) {
        norm /= 2;
        squarings++;
    }
    for (i = 0; i < 4; i++)
        for (j = 0; j < 4; j++)
            m[i][j] *= dt / ldexp(1.0, squarings);

    /* Taylor series */
    for (i = 0; i < 4; i++)
        for (j = 0; j < 4; j++)
            sum[i][j] = term[i][j] = (i == j);
    for (order = 1; order <= 20; order++) {
        for (i = 0; i < 4; i++)
            for (j = 0; j < 4; j++) {
                double value = 0;
                for (k = 0; k < 4; k++)
                    value += term[i][k] * m[k][j];
                next[i][j] = value / order;
            }
        for (i = 0; i < 4; i++)
            for (j = 0; j < 4; j++) {
                term[i][j] = next[i][j];
                sum[i][j] += term[i][j];
            }
    }

    /* squaring */
    while (squarings-- > 0) {
        for (i = 0; i < 4; i++)
            for (j = 0; j < 4; j++) {
                double value = 0;
                for (k = 0; k < 4; k++)
                    value += sum[i][k] * sum[k][j];
                next[i][j] = value;
            }
        memcpy(sum, next, sizeof sum);
    }

    for (i = 0; i < 3; i++) {
        for (j = 0; j < 3; j++)
            ladder->phi[i][j] = sum[i][j];
        ladder->gamma[i] = sum[i][3];
    }
    ladder->step = dt;
    ladder->inverse = 1 / dt;
}

/* A new step length costs about a microsecond, so the last few are kept. */
static const struct grifo_ladder *ladder_for(struct grifo_plant *plant, double dt)
{
    int i;

    for (i = 0; i < GRIFO_LADDERS; i++)
        if (plant->ladder[i].step == dt)
            return &plant->ladder[i];
    i = plant->ladder_next;
    plant->ladder_next = (i + 1) % GRIFO_LADDERS;
    ladder_propagation(&plant->ladder[i], &plant->params, dt);
    return &plant->ladder[i];
}

/* -----------------------------------------------------------------------------
 * Ring
 * ----------------------------------------------------------------------------- */

static double band_frequency(struct grifo_plant *plant, int band, double vcoarse)
{
    const struct grifo_params *p = &plant->params;
    const double *vc = p->band_vc[band];
    const double *f = p->band_f[band];
    int last = p->band_points - 1;
    int i = plant->segment[band];

    /* outside the table the end value holds */
    if (vcoarse <= vc[0])
        return f[0];
    if (vcoarse >= vc[last])
        return f[last];

    while (i > 0 && vcoarse < vc[i])
        i--;
    while (i < last - 1 && vcoarse >= vc[i + 1])
        i++;
    plant->segment[band] = i;
    return f[i] + plant->slope[band][i] * (vcoarse - vc[i]);
}

/* sets the frequency and the inputs that it was found from */
static void ring_frequency(struct grifo_plant *plant, const struct grifo_inputs *in)
{
    const struct grifo_params *p = &plant->params;
    int band = in->band < 0 ? 0 : in->band >= GRIFO_BANDS ? GRIFO_BANDS - 1 : in->band;
    double f = 0;

    if (in->ana_en) {
        f = band_frequency(plant, band, plant->vcoarse) + p->band_kf[band] * (plant->vfine - p->vpump_dc);
        f *= plant->freq_scale;
    }
    plant->frequency = f > 0 ? f : 0;
    plant->ring_band = in->band;
    plant->ring_enable = in->ana_en;
    plant->ring_vcoarse = plant->vcoarse;
    plant->ring_vfine = plant->vfine;
    plant->ring_scale = plant->freq_scale;
}

static int divider_modulus(int div_n)
{
    return div_n < DIVIDER_MIN ? DIVIDER_MIN : div_n > DIVIDER_MAX ? DIVIDER_MAX : div_n;
}

static void divider_push(struct grifo_plant *plant, double time, int level)
{
    int tail;

    /* The queue fills only when the delay spans several ring cycles. Its
     * oldest edge then takes effect at once, and the detector misses it. */
    if (plant->div_size == GRIFO_EVENTS) {
        plant->clk_div = plant->div_queue[plant->div_head].level;
        plant->div_head = (plant->div_head + 1) % GRIFO_EVENTS;
        plant->div_size--;
    }
    tail = (plant->div_head + plant->div_size) % GRIFO_EVENTS;
    plant->div_queue[tail].time = time;
    plant->div_queue[tail].level = level;
    plant->div_size++;
}

static void ring_edge(struct grifo_plant *plant, const struct grifo_inputs *in, double time)
{
    double delay = plant->params.divider_delay;

    if (plant->div_pulse) {
        divider_push(plant, time + delay, 0);
        plant->div_pulse = 0;
    }
    if (--plant->div_count <= 0) {
        plant->div_modulus = divider_modulus(in->div_n);
        plant->div_count = plant->div_modulus;
        divider_push(plant, time + delay, 1);
        plant->div_pulse = 1;
    }
}

/* -----------------------------------------------------------------------------
 * Phase-frequency detector
 * ----------------------------------------------------------------------------- */

static void pfd_clear(struct grifo_plant *plant)
{
    plant->up = 0;
    plant->dn = 0;
    plant->window_open = 0;
    plant->reset_at = -1;
}

static void decision_push(struct grifo_plant *plant, const struct grifo_inputs *in, double time)
{
    const struct grifo_params *p = &plant->params;
    double lock_point = time + (in->window_en ? p->window : 0);
    double late = in->window_en ? p->late_on : p->late_off;
    int tail;

    if (plant->decision_size == GRIFO_EVENTS) {
        plant->decision_head = (plant->decision_head + 1) % GRIFO_EVENTS;
        plant->decision_size--;
    }
    tail = (plant->decision_head + plant->decision_size) % GRIFO_EVENTS;
    plant->decision[tail].time = lock_point + late;
    plant->decision[tail].lock_point = lock_point;
    plant->decision[tail].late = late;
    plant->decision[tail].early = in->window_en ? p->early_on : p->early_off;
    plant->decision[tail].ref = plant->ref_count;
    plant->decision_size++;
}

/* Flags of the oldest reference edge whose late threshold has passed. A
 * detector still waiting for the edge's partner flags late on up and early
 * on dn, as flip-flops on a delayed tap would. */
static void decide(struct grifo_plant *plant, const struct grifo_inputs *in)
{
    int head = plant->decision_head;
    double error;

    plant->decision_head = (head + 1) % GRIFO_EVENTS;
    plant->decision_size--;

    if (!in->pfd_en) {
        plant->late = plant->early = 0;
    } else if (plant->pair_ref == plant->decision[head].ref) {
        error = plant->pair_div - plant->decision[head].lock_point;
        plant->late = error > plant->decision[head].late;
        plant->early = error < -plant->decision[head].early;
    } else if (plant->reset_at < 0 && (plant->up || plant->dn)) {
        plant->late = plant->up;
        plant->early = plant->dn;
    }
}

static void reference_edge(struct grifo_plant *plant, const struct grifo_inputs *in, double time)
{
    const struct grifo_params *p = &plant->params;

    plant->ref_count++;
    plant->ref_last = time;
    plant->ref_seen = 1;
    decision_push(plant, in, time);
    if (!in->pfd_en)
        return;

    /* offset window */
    if (in->window_en) {
        plant->window_open = 1;
        plant->window_close = time + p->window;
    }

    /* up, or the end of a pair that the divider began */
    if (plant->reset_at < 0 && !plant->up) {
        plant->up = 1;
        plant->up_ref = plant->ref_count;
        if (plant->dn) {
            plant->pair_ref = plant->ref_count;
            plant->pair_div = plant->dn_set;
            plant->reset_at = time + p->pfd_reset;
        }
    }
}

static void divider_edge(struct grifo_plant *plant, const struct grifo_inputs *in, double time)
{
    const struct grifo_params *p = &plant->params;
    double period = plant->ref_period, error;

    /* phase error against the nearest lock point */
    plant->div_last = time;
    if (plant->ref_seen && plant->ref_enabled) {
        error = time - plant->ref_last - (in->window_en ? p->window : 0);
        plant->phase_error = error - period * floor(error / period + 0.5);
    }
    if (!in->pfd_en)
        return;

    /* dn, or the end of a pair that the reference began */
    if (plant->reset_at < 0 && !plant->dn) {
        plant->dn = 1;
        plant->dn_set = time;
        if (plant->up) {
            plant->pair_ref = plant->up_ref;
            plant->pair_div = time;
            plant->reset_at = time + p->pfd_reset;
        }
    }
}

/* -----------------------------------------------------------------------------
 * Plant
 * ----------------------------------------------------------------------------- */

void grifo_plant_start(struct grifo_plant *plant, const struct grifo_params *params)
{
    int band, point;

    memset(plant, 0, sizeof *plant);
    plant->params = *params;
    plant->ref_running = 1;
    plant->freq_scale = 1;

    plant->vpump = params->vpump_dc;
    plant->v3 = params->vpump_dc;
    plant->vfine = params->vpump_dc;
    plant->vcoarse = params->vdd / 2;

    plant->up_ref = -1;
    plant->pair_ref = -1;
    plant->reset_at = -1;
    plant->ref_period = 1 / params->f_ref;
    plant->ring_band = -1;
    for (band = 0; band < GRIFO_BANDS; band++)
        for (point = 0; point + 1 < params->band_points; point++)
            plant->slope[band][point] = (params->band_f[band][point + 1] - params->band_f[band][point])
                                      / (params->band_vc[band][point + 1] - params->band_vc[band][point]);
}

void grifo_plant_step(struct grifo_plant *plant, const struct grifo_inputs *in,
                      double dt, struct grifo_outputs *out)
{
    const struct grifo_params *p = &plant->params;
    double start = plant->time, end = start + dt, now = start;
    double period = plant->ref_period;
    double ref_next = -1, up_on = 0, dn_on = 0, window_on = 0;
    const struct grifo_ladder *ladder;
    double legs, fine, current, coarse, x[3];
    int i, bias = in->pll_en;

    if (dt <= 0)
        goto outputs;

    /* enables */
    if (!in->pfd_en)
        pfd_clear(plant);
    if (!in->window_en)
        plant->window_open = 0;
    if (!in->pll_en || !plant->ref_running)
        plant->ref_enabled = 0;

    /* reference phase step */
    if (plant->ref_step != 0) {
        double phase = plant->ref_phase + plant->ref_step * p->f_ref;

        plant->ref_step = 0;
        if (phase >= 1 && plant->ref_running) {
            plant->ref_enabled = in->pll_en;
            if (plant->ref_enabled)
                reference_edge(plant, in, start);
        }
        plant->ref_phase = phase - floor(phase);
    }

    /* reference edges in this step */
    if (plant->ref_running) {
        double phase = plant->ref_phase + dt * p->f_ref;

        if (phase >= 1) {
            ref_next = start + (1 - plant->ref_phase) * period;
            phase -= floor(phase);
        }
        plant->ref_phase = phase;
    }

    /* ring and divider */
    if (in->band != plant->ring_band || in->ana_en != plant->ring_enable
        || plant->vcoarse != plant->ring_vcoarse || plant->vfine != plant->ring_vfine
        || plant->freq_scale != plant->ring_scale)
        ring_frequency(plant, in);
    if (!in->ana_en) {
        plant->ring_on = 0;
        plant->div_pulse = 0;
        plant->div_size = 0;
        plant->clk_div = 0;
    } else {
        double cycles;

        if (!plant->ring_on) {
            plant->ring_on = 1;
            plant->div_modulus = divider_modulus(in->div_n);
            plant->div_count = plant->div_modulus;
        }
        cycles = plant->ring_phase + plant->frequency * dt;
        if (cycles >= 1) {
            for (i = 1; i <= (int)cycles; i++)
                ring_edge(plant, in, start + (i - plant->ring_phase) / plant->frequency);
            cycles -= floor(cycles);
        }
        plant->ring_phase = cycles;
    }

    /* events in time order, with the pump on-times between them */
    for (;;) {
        double next = end;
        enum { END, REFERENCE, DIVIDER, RESET, WINDOW, DECISION } kind = END;

        if (ref_next >= 0 && ref_next < next)
            next = ref_next, kind = REFERENCE;
        if (plant->div_size && plant->div_queue[plant->div_head].time < next)
            next = plant->div_queue[plant->div_head].time, kind = DIVIDER;
        if (plant->reset_at >= 0 && plant->reset_at < next)
            next = plant->reset_at, kind = RESET;
        if (plant->window_open && plant->window_close < next)
            next = plant->window_close, kind = WINDOW;
        if (plant->decision_size && plant->decision[plant->decision_head].time < next)
            next = plant->decision[plant->decision_head].time, kind = DECISION;
        if (next < now)
            next = now;

        if (plant->up)
            up_on += next - now;
        if (plant->dn)
            dn_on += next - now;
        if (plant->window_open)
            window_on += next - now;
        now = next;

        if (kind == END)
            break;
        switch (kind) {
        case REFERENCE:
            plant->ref_enabled = in->pll_en;
            if (plant->ref_enabled)
                reference_edge(plant, in, now);
            ref_next += period;
            break;
        case DIVIDER:
            plant->clk_div = plant->div_queue[plant->div_head].level;
            plant->div_head = (plant->div_head + 1) % GRIFO_EVENTS;
            plant->div_size--;
            if (plant->clk_div)
                divider_edge(plant, in, now);
            break;
        case RESET:
            plant->up = 0;
            plant->dn = 0;
            plant->reset_at = -1;
            break;
        case WINDOW:
            plant->window_open = 0;
            break;
        default:
            decide(plant, in);
        }
    }

    /* Fine pump. A leg gives no current past a rail, where its switch has
     * no headroom left, so vpump stays within the supply. */
    legs = (in->trim < 0 ? 0 : in->trim > 31 ? 31 : in->trim) / 16.0;
    fine = 0;
    if (bias) {
        if (plant->vpump < p->vdd)
            fine += p->icp * legs * (in->cal_up ? dt : up_on);
        if (plant->vpump > 0)
            fine -= p->offset * legs * ((in->cal_dn ? dt : dn_on) + window_on);
    }

    /* coarse pump */
    coarse = bias && in->pump_en ? p->icoarse * (up_on - dn_on - window_on) : 0;

    /* fine ladder */
    ladder = ladder_for(plant, dt);
    current = fine * ladder->inverse;
    x[0] = plant->vpump - p->vpump_dc;
    x[1] = plant->v3 - p->vpump_dc;
    x[2] = plant->vfine - p->vpump_dc;
    plant->vpump = p->vpump_dc + ladder->phi[0][0] * x[0] + ladder->phi[0][1] * x[1]
                 + ladder->phi[0][2] * x[2] + ladder->gamma[0] * current;
    plant->v3    = p->vpump_dc + ladder->phi[1][0] * x[0] + ladder->phi[1][1] * x[1]
                 + ladder->phi[1][2] * x[2] + ladder->gamma[1] * current;
    plant->vfine = p->vpump_dc + ladder->phi[2][0] * x[0] + ladder->phi[2][1] * x[1]
                 + ladder->phi[2][2] * x[2] + ladder->gamma[2] * current;

    /* coarse node */
    if (in->preset) {
        plant->vcoarse = p->vdd / 2;
    } else {
        plant->vcoarse += (coarse + plant->coarse_leak * dt) / p->ccoarse;
        if (plant->vcoarse < 0)
            plant->vcoarse = 0;
        if (plant->vcoarse > p->vdd)
            plant->vcoarse = p->vdd;
    }

    /* totals */
    plant->up_time += up_on;
    plant->dn_time += dn_on;
    plant->window_time += window_on;
    plant->fine_charge += fine;
    plant->coarse_charge += coarse;

    plant->time = end;
    plant->ref_clk = plant->ref_enabled && plant->ref_phase < 0.5;
    ring_frequency(plant, in);

outputs:
    out->ref_clk = plant->ref_clk;
    out->clk_div = plant->clk_div;
    out->late = plant->late;
    out->early = plant->early;
    out->vc_low = plant->vcoarse < p->vc_low;
    out->vc_high = plant->vcoarse > p->vc_high;
}

double grifo_plant_frequency(const struct grifo_plant *plant)
{
    return plant->frequency;
}

double grifo_plant_phase_error(const struct grifo_plant *plant)
{
    return plant->phase_error;
}
