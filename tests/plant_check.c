/* =============================================================================
 * plant_check.c   Known-answer runs of the GRIFO plant
 * ============================================================================= */

#include <math.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>
#include <time.h>

#include "plant.h"

static struct grifo_params params;
static struct grifo_plant plant;

static void usage(void)
{
    fprintf(stderr,
            "usage: plant_check PARAMS read\n"
            "       plant_check PARAMS free BAND VCOARSE DIV_N DT\n"
            "       plant_check PARAMS cal up|dn TRIM DT [STOP]\n"
            "       plant_check PARAMS step STEP WINDOW DT\n"
            "       plant_check PARAMS flags WINDOW DT STEP|stop...\n"
            "       plant_check PARAMS lock BAND TRIM DIV_N WINDOW DT STOP\n"
            "       plant_check PARAMS stop DT\n"
            "       plant_check PARAMS coarse DT\n"
            "       plant_check PARAMS modulus DT DIV_N NEW_DIV_N\n");
    exit(2);
}

static struct grifo_inputs closed(int band, int trim, int div_n, int window)
{
    struct grifo_inputs in;

    memset(&in, 0, sizeof in);
    in.pll_en = in.ana_en = in.pfd_en = in.pump_en = 1;
    in.window_en = window;
    in.band = band;
    in.trim = trim;
    in.div_n = div_n;
    return in;
}

/* steps until the plant's time reaches stop */
static void run(const struct grifo_inputs *in, double dt, double stop, struct grifo_outputs *out)
{
    while (plant.time < stop - 0.5 * dt)
        grifo_plant_step(&plant, in, dt, out);
}

/* -----------------------------------------------------------------------------
 * Free-running ring and divider
 * ----------------------------------------------------------------------------- */

static int free_ring(char **argv)
{
    struct grifo_inputs in;
    struct grifo_outputs out;
    double dt = atof(argv[4]), first_div = -1, last_div = -1, first_ref = -1, last_ref = -1;
    long divs = 0, refs = 0;
    int ref_before = 0;

    memset(&in, 0, sizeof in);
    in.pll_en = in.ana_en = 1;
    in.band = atoi(argv[1]);
    in.div_n = atoi(argv[3]);
    plant.vcoarse = atof(argv[2]);

    while (plant.time < 4e-6) {
        double div_before = plant.div_last;

        grifo_plant_step(&plant, &in, dt, &out);
        if (plant.time > 0.5e-6 && plant.div_last != div_before) {
            if (first_div < 0)
                first_div = plant.div_last;
            last_div = plant.div_last;
            divs++;
        }
        if (plant.time > 0.5e-6 && out.ref_clk && !ref_before) {
            if (first_ref < 0)
                first_ref = plant.ref_last;
            last_ref = plant.ref_last;
            refs++;
        }
        ref_before = out.ref_clk;
    }
    printf("frequency = %.12g\n", grifo_plant_frequency(&plant));
    printf("div_hz = %.12g\n", (divs - 1) / (last_div - first_div));
    printf("ref_hz = %.12g\n", (refs - 1) / (last_ref - first_ref));
    printf("vcoarse = %.12g\n", plant.vcoarse);
    return 0;
}

/* -----------------------------------------------------------------------------
 * Forced fine legs
 * ----------------------------------------------------------------------------- */

static int forced_legs(char **argv)
{
    struct grifo_inputs in;
    struct grifo_outputs out;

    memset(&in, 0, sizeof in);
    in.pll_en = 1;
    in.cal_up = strcmp(argv[1], "up") == 0;
    in.cal_dn = !in.cal_up;
    in.trim = atoi(argv[2]);
    run(&in, atof(argv[3]), argv[4] ? atof(argv[4]) : 2e-6, &out);
    printf("time = %.17g\n", plant.time);
    printf("vpump = %.12g\n", plant.vpump);
    printf("v3 = %.12g\n", plant.v3);
    printf("vfine = %.12g\n", plant.vfine);
    printf("vcoarse = %.12g\n", plant.vcoarse);
    return 0;
}

/* -----------------------------------------------------------------------------
 * Reference phase step on an open loop
 * ----------------------------------------------------------------------------- */

struct totals { double up, dn, window, fine, coarse; };

static struct totals totals(void)
{
    struct totals now = { plant.up_time, plant.dn_time, plant.window_time,
                          plant.fine_charge, plant.coarse_charge };
    return now;
}

static void print_cycle(const char *name, struct totals from, struct totals to)
{
    printf("%s_up = %.12g\n", name, to.up - from.up);
    printf("%s_dn = %.12g\n", name, to.dn - from.dn);
    printf("%s_window = %.12g\n", name, to.window - from.window);
    printf("%s_fine = %.12g\n", name, to.fine - from.fine);
    printf("%s_coarse = %.12g\n", name, to.coarse - from.coarse);
}

/* The table is flat, so the pumps do not move the ring, and each cycle's
 * pulses lie well inside its 20 ns span from 10 ns before its edge. */
static int reference_step(char **argv)
{
    struct grifo_inputs in = closed(0, 16, 20, atoi(argv[2]));
    struct grifo_outputs out;
    double dt = atof(argv[3]), vcoarse;
    struct totals a, b, c, d;

    run(&in, dt, 390e-9, &out);
    a = totals();
    run(&in, dt, 410e-9, &out);
    b = totals();
    plant.ref_step = atof(argv[1]);
    run(&in, dt, 430e-9, &out);
    c = totals();
    vcoarse = plant.vcoarse;
    run(&in, dt, 450e-9, &out);
    d = totals();
    print_cycle("before", a, b);
    print_cycle("after", c, d);
    printf("after_dvcoarse = %.12g\n", plant.vcoarse - vcoarse);
    return 0;
}

/* -----------------------------------------------------------------------------
 * Late and early flags on an open loop
 * ----------------------------------------------------------------------------- */

static int flags(int argc, char **argv)
{
    struct grifo_inputs in = closed(0, 16, 20, atoi(argv[1]));
    struct grifo_outputs out;
    double dt = atof(argv[2]), applied = 0;
    int i;

    run(&in, dt, 210e-9, &out);
    for (i = 3; i < argc; i++) {
        double step = atof(argv[i]);

        if (strcmp(argv[i], "stop") == 0) {
            plant.ref_running = 0;
            run(&in, dt, plant.time + 1e-6, &out);
        } else {
            plant.ref_step = step - applied;
            applied = step;
            run(&in, dt, plant.time + 200e-9, &out);
        }
        printf("late_%d = %d\n", i - 3, out.late);
        printf("early_%d = %d\n", i - 3, out.early);
        printf("error_%d = %.12g\n", i - 3, grifo_plant_phase_error(&plant));
    }
    return 0;
}

/* -----------------------------------------------------------------------------
 * Closed loop from the start
 * ----------------------------------------------------------------------------- */

static int lock(char **argv)
{
    struct grifo_inputs in = closed(atoi(argv[1]), atoi(argv[2]), atoi(argv[3]), atoi(argv[4]));
    struct grifo_outputs out;
    double dt = atof(argv[5]), stop = atof(argv[6]);
    double target = params.f_ref * in.div_n, settled = 0, error_sum = 0, delay;
    double edges[64];
    long count = 0, flagged = 0, cycles = 0;
    int ref_before = 0;
    clock_t cpu = clock();

    while (plant.time < stop - 0.5 * dt) {
        double div_before = plant.div_last;

        grifo_plant_step(&plant, &in, dt, &out);
        if (fabs(grifo_plant_frequency(&plant) / target - 1) > 100e-6)
            settled = plant.time;
        if (plant.div_last != div_before) {
            edges[count % 64] = plant.div_last;
            count++;
            if (plant.time > stop - 1e-6)
                error_sum += grifo_plant_phase_error(&plant);
        }
        if (out.ref_clk && !ref_before && plant.time > stop - 1e-6) {
            flagged += out.late || out.early;
            cycles++;
        }
        ref_before = out.ref_clk;
    }
    cpu = clock() - cpu;

    printf("lock_us = %.6g\n", settled * 1e6);
    printf("div_ppm = %.6g\n", ((63 / (edges[(count - 1) % 64] - edges[count % 64])) / params.f_ref - 1) * 1e6);
    printf("ring_ppm = %.6g\n", (grifo_plant_frequency(&plant) / target - 1) * 1e6);
    printf("phase_error_ps = %.6g\n", grifo_plant_phase_error(&plant) * 1e12);
    printf("mean_phase_error_ps = %.6g\n", error_sum / (cycles ? cycles : 1) * 1e12);
    delay = plant.div_last - plant.ref_last;
    delay -= floor(delay * params.f_ref + 0.5) / params.f_ref;
    printf("delay_ns = %.6g\n", delay * 1e9);
    printf("flagged_cycles = %ld\n", flagged);
    printf("vcoarse = %.6g\n", plant.vcoarse);
    printf("vfine = %.6g\n", plant.vfine);
    printf("cpu_s = %.4g\n", (double)cpu / CLOCKS_PER_SEC);
    return 0;
}

/* -----------------------------------------------------------------------------
 * Reference stopped in lock
 * ----------------------------------------------------------------------------- */

static int reference_stop(char **argv)
{
    struct grifo_inputs in = closed(11, 16, 20, 0);
    struct grifo_outputs out;
    double dt = atof(argv[1]), frequency;
    long ref_edges = 0, div_edges = 0;
    int ref_before = 0, div_before = 0, late, early;

    run(&in, dt, 10e-6, &out);
    frequency = grifo_plant_frequency(&plant);
    late = out.late;
    early = out.early;
    printf("late_locked = %d\n", late);
    printf("early_locked = %d\n", early);

    /* reference lost */
    plant.ref_running = 0;
    while (plant.time < 12e-6) {
        grifo_plant_step(&plant, &in, dt, &out);
        ref_edges += out.ref_clk && !ref_before;
        div_edges += out.clk_div && !div_before;
        ref_before = out.ref_clk;
        div_before = out.clk_div;
        if (plant.time > 10.05e-6 && (out.late != late || out.early != early)) {
            late = out.late;
            early = out.early;
        }
    }
    printf("stopped_ref_edges = %ld\n", ref_edges);
    printf("stopped_div_edges = %ld\n", div_edges);
    printf("stopped_dn = %d\n", plant.dn);
    printf("stopped_frequency_change = %.6g\n", grifo_plant_frequency(&plant) / frequency - 1);
    printf("stopped_late = %d\n", late);
    printf("stopped_early = %d\n", early);

    /* reference back, buffer disabled */
    plant.ref_running = 1;
    in.pll_en = 0;
    ref_edges = 0;
    while (plant.time < 13e-6) {
        grifo_plant_step(&plant, &in, dt, &out);
        ref_edges += out.ref_clk && !ref_before;
        ref_before = out.ref_clk;
    }
    printf("disabled_ref_edges = %ld\n", ref_edges);

    /* buffer enabled again */
    in.pll_en = 1;
    ref_edges = 0;
    while (plant.time < 14e-6) {
        grifo_plant_step(&plant, &in, dt, &out);
        ref_edges += out.ref_clk && !ref_before;
        ref_before = out.ref_clk;
    }
    printf("restarted_ref_edges = %ld\n", ref_edges);
    return 0;
}

/* -----------------------------------------------------------------------------
 * Coarse node, range flags, drift and enables
 * ----------------------------------------------------------------------------- */

static int coarse_node(char **argv)
{
    struct grifo_inputs in;
    struct grifo_outputs out;
    double dt = atof(argv[1]), before, edge;
    long count;
    int div_before;

    memset(&in, 0, sizeof in);
    in.pll_en = in.ana_en = in.pump_en = 1;
    in.band = 4;
    in.trim = 16;
    in.div_n = 20;

    /* leakage on a held node */
    in.pump_en = 0;
    plant.coarse_leak = 100e-9;
    before = plant.vcoarse;
    run(&in, dt, 1e-6, &out);
    printf("leak_dv = %.12g\n", plant.vcoarse - before);
    plant.coarse_leak = -100e-9;
    run(&in, dt, 2e-6, &out);
    printf("leak_back_dv = %.12g\n", plant.vcoarse - before);
    plant.coarse_leak = 0;

    /* preset */
    plant.vcoarse = 0.2;
    in.preset = 1;
    run(&in, dt, plant.time + dt, &out);
    printf("preset_vcoarse = %.12g\n", plant.vcoarse);
    in.preset = 0;

    /* range flags */
    plant.vcoarse = params.vc_low - 0.01;
    run(&in, dt, plant.time + dt, &out);
    printf("low_vc_low = %d\nlow_vc_high = %d\n", out.vc_low, out.vc_high);
    plant.vcoarse = params.vc_low + 0.01;
    run(&in, dt, plant.time + dt, &out);
    printf("mid_vc_low = %d\nmid_vc_high = %d\n", out.vc_low, out.vc_high);
    plant.vcoarse = params.vc_high + 0.01;
    run(&in, dt, plant.time + dt, &out);
    printf("high_vc_low = %d\nhigh_vc_high = %d\n", out.vc_low, out.vc_high);

    /* drift */
    plant.vcoarse = params.vdd / 2;
    run(&in, dt, plant.time + dt, &out);
    before = grifo_plant_frequency(&plant);
    plant.freq_scale = 1.01;
    run(&in, dt, plant.time + dt, &out);
    printf("scaled = %.12g\n", grifo_plant_frequency(&plant) / before);
    plant.freq_scale = 1;

    /* ring stopped */
    in.ana_en = 0;
    count = 0;
    div_before = out.clk_div;
    run(&in, dt, plant.time + 0.5e-6, &out);
    edge = plant.time + 0.5e-6;
    while (plant.time < edge) {
        grifo_plant_step(&plant, &in, dt, &out);
        count += out.clk_div && !div_before;
        div_before = out.clk_div;
    }
    printf("stopped_frequency = %.12g\n", grifo_plant_frequency(&plant));
    printf("stopped_div_edges = %ld\n", count);
    return 0;
}

/* -----------------------------------------------------------------------------
 * Modulus taken at each output edge
 * ----------------------------------------------------------------------------- */

static int modulus_change(char **argv)
{
    struct grifo_inputs in;
    struct grifo_outputs out;
    double dt = atof(argv[1]), edges[8];
    int count = 0, index;

    memset(&in, 0, sizeof in);
    in.pll_en = in.ana_en = 1;
    in.div_n = atoi(argv[2]);

    /* the new word arrives mid-count, after the second output edge */
    while (count < 8) {
        double last = plant.div_last;

        grifo_plant_step(&plant, &in, dt, &out);
        if (plant.div_last != last) {
            edges[count++] = plant.div_last;
            if (count == 2)
                run(&in, dt, plant.time + 3e-9, &out), in.div_n = atoi(argv[3]);
        }
    }
    for (index = 1; index < 8; index++)
        printf("cycles_%d = %.9g\n", index, (edges[index] - edges[index - 1]) * plant.frequency);
    return 0;
}

/* -----------------------------------------------------------------------------
 * Main
 * ----------------------------------------------------------------------------- */

int main(int argc, char **argv)
{
    char error[512];

    if (argc < 3)
        usage();
    if (grifo_params_read(argv[1], &params, error, sizeof error) != 0) {
        fprintf(stderr, "%s\n", error);
        return 1;
    }
    grifo_plant_start(&plant, &params);

    if (strcmp(argv[2], "read") == 0) {
        printf("band_points = %d\n", params.band_points);
        printf("band15_f_last = %.12g\n", params.band_f[15][params.band_points - 1]);
        return 0;
    }
    if (strcmp(argv[2], "free") == 0 && argc == 7)
        return free_ring(argv + 2);
    if (strcmp(argv[2], "cal") == 0 && (argc == 6 || argc == 7))
        return forced_legs(argv + 2);
    if (strcmp(argv[2], "step") == 0 && argc == 6)
        return reference_step(argv + 2);
    if (strcmp(argv[2], "flags") == 0 && argc >= 6)
        return flags(argc - 2, argv + 2);
    if (strcmp(argv[2], "lock") == 0 && argc == 9)
        return lock(argv + 2);
    if (strcmp(argv[2], "stop") == 0 && argc == 4)
        return reference_stop(argv + 2);
    if (strcmp(argv[2], "coarse") == 0 && argc == 4)
        return coarse_node(argv + 2);
    if (strcmp(argv[2], "modulus") == 0 && argc == 6)
        return modulus_change(argv + 2);
    usage();
    return 2;
}
