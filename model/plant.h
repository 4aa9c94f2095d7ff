/* =============================================================================
 * plant.h   GRIFO loop plant in the time domain
 * ============================================================================= */

#ifndef GRIFO_PLANT_H
#define GRIFO_PLANT_H

#include <stddef.h>

#ifdef __cplusplus
extern "C" {
#endif

#define GRIFO_BANDS       16
#define GRIFO_POINTS_MAX  64
#define GRIFO_EVENTS      16
#define GRIFO_LADDERS     4

/* -----------------------------------------------------------------------------
 * Parameter file
 * ----------------------------------------------------------------------------- */

struct grifo_params {
    double f_ref;
    double vdd;
    double temp;
    double icp;
    double offset;
    double icoarse;
    double rb;
    double vpump_dc;
    double c2, r3, c3, r6, c4;
    double ccoarse;
    double pfd_reset;
    double window;
    double late_on, early_on;
    double late_off, early_off;
    double divider_delay;
    double vc_low, vc_high;
    int    bands;
    int    band_points;
    double band_vc[GRIFO_BANDS][GRIFO_POINTS_MAX];
    double band_f[GRIFO_BANDS][GRIFO_POINTS_MAX];
    double band_kf[GRIFO_BANDS];
};

/* 0, or -1 with a message that names the file and line */
int grifo_params_read(const char *path, struct grifo_params *params,
                      char *error, size_t size);

/* -----------------------------------------------------------------------------
 * Plant
 * ----------------------------------------------------------------------------- */

struct grifo_inputs  { int pll_en, ana_en, pfd_en, pump_en, preset, window_en,
                       cal_up, cal_dn, band, trim, div_n; };
struct grifo_outputs { int ref_clk, clk_div, late, early, vc_low, vc_high; };

struct grifo_event  { double time; int level; };
struct grifo_ladder { double step, inverse, phi[3][3], gamma[3]; };

struct grifo_plant {
    struct grifo_params params;

    /* disturbances, set by a bench between steps */
    double ref_step;        /* s, positive advances the reference, 0 after use */
    int    ref_running;     /* 0 stops the reference */
    double freq_scale;      /* multiplies every band's frequency */
    double coarse_leak;     /* A into vcoarse, positive towards vdd */

    /* analog nodes */
    double time;
    double vpump, v3, vfine;
    double vcoarse;
    double frequency;

    /* reference */
    double ref_phase;       /* cycles, rising edge at the wrap to 0 */
    double ref_period;
    int    ref_enabled;
    int    ref_clk;
    double ref_last;        /* last reference edge, s */
    int    ref_seen;
    long   ref_count;

    /* ring and divider */
    double ring_phase;      /* cycles, rising edge at each wrap */
    double ring_vcoarse, ring_vfine, ring_scale;
    int    ring_band, ring_enable;
    int    ring_on;
    int    div_count;       /* ring edges left in this count */
    int    div_modulus;
    int    div_pulse;       /* output high until the next ring edge */
    int    clk_div;
    struct grifo_event div_queue[GRIFO_EVENTS];
    int    div_head, div_size;
    double div_last;
    double phase_error;

    /* phase-frequency detector */
    int    up, dn;
    int    window_open;
    double window_close;
    double reset_at;        /* negative when no reset is pending */
    long   up_ref;          /* reference edge that set up */
    double dn_set;          /* divider edge that set dn */
    long   pair_ref;        /* reference edge of the last completed pair */
    double pair_div;
    struct { double time, lock_point, late, early; long ref; } decision[GRIFO_EVENTS];
    int    decision_head, decision_size;
    int    late, early;

    /* pump totals since start, for benches and tests */
    double up_time, dn_time, window_time;
    double fine_charge, coarse_charge;

    /* ladder propagation for recent step lengths, and ring slopes */
    struct grifo_ladder ladder[GRIFO_LADDERS];
    int    ladder_next;
    double slope[GRIFO_BANDS][GRIFO_POINTS_MAX];
    int    segment[GRIFO_BANDS];
};

/* The plant keeps its own copy of params, which must not change after the
 * start. Inputs hold for the whole step, and a step must stay under one
 * ring period for every clk_div pulse to show in the outputs. */
void   grifo_plant_start(struct grifo_plant *plant, const struct grifo_params *params);
void   grifo_plant_step(struct grifo_plant *plant, const struct grifo_inputs *inputs,
                        double dt, struct grifo_outputs *outputs);

/* ring, Hz */
double grifo_plant_frequency(const struct grifo_plant *plant);

/* s, last divider edge minus the lock point of the nearest reference edge */
double grifo_plant_phase_error(const struct grifo_plant *plant);

#ifdef __cplusplus
}
#endif

#endif
