// =============================================================================
// grifo_bringup_sim.cpp   Bring-up code against grifo_ctrl and the plant
// =============================================================================

#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <ctime>
#include <functional>
#include <string>
#include <vector>

#include "ctrl_harness.h"
#include "grifo.h"

namespace {

// -----------------------------------------------------------------------------
// Timing
// -----------------------------------------------------------------------------

// one STATUS read is an APB transfer of two PCLK cycles
constexpr uint32_t POLL_NS = 46;

// -----------------------------------------------------------------------------
// Logic and plant
// -----------------------------------------------------------------------------

struct Bench : CtrlHarness {
    long writes  = 0;
    long refused = 0;

    explicit Bench(const grifo_params &file_params) : CtrlHarness(file_params) { reset(); }

    // mean ring frequency over a span, sampled at every step
    double mean_frequency(double seconds)
    {
        double sum   = 0;
        long   count = 0;
        watch = [&]() {
            sum += grifo_plant_frequency(&plant);
            count++;
        };
        idle(cycles(seconds));
        watch = nullptr;
        return count ? sum / count : 0;
    }
};

uint32_t bus_read(void *context, uintptr_t address)
{
    return static_cast<Bench *>(context)->read(address & 0xFF);
}

void bus_write(void *context, uintptr_t address, uint32_t value)
{
    Bench *bench = static_cast<Bench *>(context);
    bench->writes++;
    if (bench->write(address & 0xFF, value)) bench->refused++;
}

// -----------------------------------------------------------------------------
// Band plan
// -----------------------------------------------------------------------------

double band_frequency(const grifo_params &params, int band, double coarse)
{
    const double *vc = params.band_vc[band];
    const double *f  = params.band_f[band];
    int           last = params.band_points - 1;
    if (coarse <= vc[0]) return f[0];
    for (int i = 1; i <= last; i++)
        if (coarse <= vc[i]) return f[i - 1] + (f[i] - f[i - 1]) * (coarse - vc[i - 1]) / (vc[i] - vc[i - 1]);
    return f[last];
}

double preset_frequency(const grifo_params &params, int band)
{
    return band_frequency(params, band, params.vdd / 2);
}

// The band search settles on the band nearest the target at preset vcoarse.
int expected_band(const grifo_params &params, double target)
{
    int best = 0;
    for (int band = 1; band < params.bands; band++)
        if (std::fabs(preset_frequency(params, band) - target) < std::fabs(preset_frequency(params, best) - target))
            best = band;
    return best;
}

bool band_covers(const grifo_params &params, int band, double target)
{
    double low  = band_frequency(params, band, params.vc_low);
    double high = band_frequency(params, band, params.vc_high);
    return target >= std::fmin(low, high) && target <= std::fmax(low, high);
}

// Targets on a 2.5 MHz grid from 500 to 1000 MHz. A band gets the target
// nearest its preset frequency among those it is expected for and covers.
constexpr double TARGET_STEP = 2.5e6;

double band_target(const grifo_params &params, int band)
{
    double chosen = 0;
    double preset = preset_frequency(params, band);
    for (double target = GRIFO_TARGET_MIN_HZ; target <= GRIFO_TARGET_MAX_HZ + 1; target += TARGET_STEP) {
        if (expected_band(params, target) != band || !band_covers(params, band, target)) continue;
        if (chosen == 0 || std::fabs(target - preset) < std::fabs(chosen - preset)) chosen = target;
    }
    return chosen;
}

// -----------------------------------------------------------------------------
// Report
// -----------------------------------------------------------------------------

struct Report {
    int bands_tried = 0;
    int missed      = 0;
    int checks      = 0;
    int check_fails = 0;

    void check(const char *name, grifo_result result, grifo_result expected, const std::string &detail = "")
    {
        checks++;
        bool pass = result == expected;
        if (!pass) check_fails++;
        std::printf("check %s: result %s, expected %s, %s%s%s\n", name, grifo_result_name(result),
                    grifo_result_name(expected), pass ? "pass" : "FAIL", detail.empty() ? "" : ", ",
                    detail.c_str());
        std::fflush(stdout);
    }

    void check_writes(const char *name, grifo_result result, long writes)
    {
        check(name, result, GRIFO_ERROR_RANGE, std::to_string(writes) + " writes");
        if (writes) {
            check_fails++;
            std::printf("check %s: FAIL, a refused value wrote %ld registers\n", name, writes);
        }
    }
};

std::string describe(const grifo_device &device)
{
    grifo_status status;
    char         text[160];
    grifo_status_read(&device, &status);
    grifo_status_format(&status, text, sizeof text);
    return text;
}

// -----------------------------------------------------------------------------
// Sequence
// -----------------------------------------------------------------------------

constexpr uint32_t COLD_TARGET   = 750000000u;
constexpr uint32_t CHANGE_FROM   = 800000000u;
constexpr uint32_t CHANGE_TO     = 812500000u;
constexpr uint32_t FAIL_TARGET   = 1000000000u;
constexpr double   LOSS_TIME     = 3e-6;
constexpr double   MEAN_SPAN     = 1e-6;

struct Run {
    Bench       &bench;
    Report      &report;
    grifo_device device;

    Run(Bench &bench_in, Report &report_in) : bench(bench_in), report(report_in)
    {
        grifo_init(&device, 0, bus_read, bus_write, &bench, POLL_NS);
    }

    grifo_result timed(const std::function<grifo_result()> &action, double &microseconds)
    {
        double start = bench.time();
        grifo_result result = action();
        microseconds = (bench.time() - start) * 1e6;
        return result;
    }

    // the status is read after the action, never before it
    void verify(const char *name, const std::function<grifo_result()> &action, grifo_result expected)
    {
        grifo_result result = action();
        report.check(name, result, expected, describe(device));
    }

    double ppm(double target) { return (bench.mean_frequency(MEAN_SPAN) / target - 1) * 1e6; }

    void cold_start()
    {
        grifo_setup setup;
        grifo_setup_default(&setup, COLD_TARGET);
        double       spent;
        grifo_result result = timed([&]() { return grifo_start(&device, &setup); }, spent);
        report.check("cold_start", result, GRIFO_OK,
                     std::to_string(COLD_TARGET / 1000000) + " MHz, " + describe(device) + ", "
                     + std::to_string(spent).substr(0, 6) + " us");
    }

    void bands()
    {
        const grifo_params &params = bench.params;
        for (int band = 0; band < params.bands; band++) {
            double target = band_target(params, band);
            if (target == 0) {
                std::printf("band %d: skipped, no target from 500 to 1000 MHz is nearest this band at preset "
                            "vcoarse (%.1f MHz) and covered by it\n", band, preset_frequency(params, band) / 1e6);
                continue;
            }
            report.bands_tried++;
            double       spent;
            grifo_result result = timed([&]() { return grifo_retune(&device, (uint32_t)target); }, spent);
            grifo_status status;
            grifo_status_read(&device, &status);
            std::string reason;
            if (result != GRIFO_OK)
                reason = std::string("result ") + grifo_result_name(result);
            else if (!status.lock)
                reason = "LOCK clear";
            else if ((int)status.band != band)
                reason = "ended in band " + std::to_string(status.band);

            char text[160];
            grifo_status_format(&status, text, sizeof text);
            if (reason.empty()) {
                std::printf("band %d: locked at %.1f MHz, %s, %.2f us, ring %+.0f ppm\n", band, target / 1e6, text,
                            spent, ppm(target));
            } else {
                report.missed++;
                std::printf("band %d: missed at %.1f MHz, %s, %s, %.2f us\n", band, target / 1e6, reason.c_str(),
                            text, spent);
                std::printf("miss: band %d target %.1f MHz: %s\n", band, target / 1e6, reason.c_str());
            }
            std::fflush(stdout);
        }
    }

    void frequency_change()
    {
        verify("locked_before_change", [&]() { return grifo_retune(&device, CHANGE_FROM); }, GRIFO_OK);

        double       spent;
        grifo_result result = timed([&]() { return grifo_retune(&device, CHANGE_TO); }, spent);
        grifo_status status;
        grifo_status_read(&device, &status);
        int expected = expected_band(bench.params, CHANGE_TO);
        if (result == GRIFO_OK && (int)status.band != expected) result = GRIFO_ERROR_BAND;
        char detail[200];
        std::snprintf(detail, sizeof detail, "%u to %.1f MHz, band %u (expected %d), %.2f us, ring %+.0f ppm",
                      CHANGE_FROM / 1000000, CHANGE_TO / 1e6, status.band, expected, spent, ppm(CHANGE_TO));
        report.check("frequency_change", result, GRIFO_OK, detail);
    }

    void timeout()
    {
        uint32_t limit = device.poll_limit;
        device.poll_limit = device.settle_polls + 4;
        report.check("timeout", grifo_retune(&device, COLD_TARGET), GRIFO_ERROR_TIMEOUT);
        device.poll_limit = limit;
        verify("lock_after_timeout", [&]() { return grifo_wait_lock(&device); }, GRIFO_OK);
    }

    // a 20 % step of the ring is beyond the fine path and slips cycles
    void lock_lost()
    {
        grifo_status status;
        bench.plant.freq_scale = 0.8;
        bench.idle(cycles(LOSS_TIME));
        verify("lock_lost", [&]() { return grifo_check(&device, &status); }, GRIFO_ERROR_LOST);
        bench.plant.freq_scale = 1;
        verify("relock_after_lost", [&]() { return grifo_retune(&device, COLD_TARGET); }, GRIFO_OK);
    }

    void reference_lost()
    {
        grifo_status status;
        bench.plant.ref_running = 0;
        bench.idle(cycles(LOSS_TIME));
        verify("reference_lost", [&]() { return grifo_check(&device, &status); }, GRIFO_ERROR_REFERENCE);

        long writes = bench.writes;
        grifo_result result = grifo_retune(&device, CHANGE_FROM);
        report.check("retune_without_reference", result, GRIFO_ERROR_REFERENCE,
                     std::to_string(bench.writes - writes) + " writes");

        grifo_setup setup;
        grifo_setup_default(&setup, COLD_TARGET);
        verify("start_without_reference", [&]() { return grifo_start(&device, &setup); }, GRIFO_ERROR_REFERENCE);

        bench.plant.ref_running = 1;
        verify("start_after_reference", [&]() { return grifo_start(&device, &setup); }, GRIFO_OK);
    }

    // Every band is slowed until the fastest stays a third under 1000 MHz
    // at preset vcoarse, well beyond the search's tolerance of an eighth.
    void band_fail()
    {
        grifo_status status;
        double       fastest = 0;
        for (int band = 0; band < bench.params.bands; band++)
            fastest = std::fmax(fastest, preset_frequency(bench.params, band));
        bench.plant.freq_scale = FAIL_TARGET / (1.5 * fastest);
        verify("band_fail", [&]() { return grifo_retune(&device, FAIL_TARGET); }, GRIFO_ERROR_BAND);
        report.check("band_fail_status", grifo_check(&device, &status), GRIFO_ERROR_BAND);
        bench.plant.freq_scale = 1;
        verify("relock_after_band_fail", [&]() { return grifo_retune(&device, COLD_TARGET); }, GRIFO_OK);
    }

    void out_of_range()
    {
        struct Refusal {
            const char                   *name;
            std::function<grifo_result()> action;
        };
        grifo_setup setup;
        grifo_setup_default(&setup, COLD_TARGET);
        const std::vector<Refusal> refusals = {
            {"target_high",      [&]() { return grifo_retune(&device, 1200000000u); }},
            {"target_low",       [&]() { return grifo_retune(&device, 450000000u); }},
            {"start_target",     [&]() { grifo_setup bad = setup; bad.target_hz = 1000000001u; return grifo_start(&device, &bad); }},
            {"nint_low",         [&]() { return grifo_set_ratio(&device, 9, 0); }},
            {"nint_high",        [&]() { return grifo_set_ratio(&device, 21, 0); }},
            {"ratio_above_20",   [&]() { return grifo_set_ratio(&device, 20, 1); }},
            {"nfrac_wide",       [&]() { return grifo_set_ratio(&device, 15, 1u << 20); }},
            {"trim_target_zero", [&]() { grifo_setup bad = setup; bad.trim_target = 0; return grifo_start(&device, &bad); }},
            {"trim_target_wide", [&]() { grifo_setup bad = setup; bad.trim_target = 256; return grifo_start(&device, &bad); }},
            {"mode_bits",        [&]() { grifo_setup bad = setup; bad.flags = GRIFO_CTRL_ENABLE; return grifo_start(&device, &bad); }},
        };
        for (const Refusal &refusal : refusals) {
            long writes = bench.writes;
            grifo_result result = refusal.action();
            report.check_writes(refusal.name, result, bench.writes - writes);
        }

        // registers at another base read zero, so the ID does not match
        grifo_device elsewhere = device;
        elsewhere.base = 0x40;
        long writes = bench.writes;
        grifo_result result = grifo_start(&elsewhere, &setup);
        report.check("wrong_base", result, GRIFO_ERROR_DEVICE, std::to_string(bench.writes - writes) + " writes");
    }
};

// a fine pump at a quarter of its current needs code 64, beyond the trim
void trim_fail(const grifo_params &params, Report &report)
{
    grifo_params weak = params;
    weak.icp    *= 0.25;
    weak.offset *= 0.25;
    Bench bench(weak);
    Run   run(bench, report);

    grifo_setup setup;
    grifo_setup_default(&setup, COLD_TARGET);
    run.verify("trim_fail", [&]() { return grifo_start(&run.device, &setup); }, GRIFO_ERROR_TRIM);
    grifo_status status;
    report.check("trim_fail_status", grifo_check(&run.device, &status), GRIFO_ERROR_TRIM);
}

// -----------------------------------------------------------------------------
// Options
// -----------------------------------------------------------------------------

int usage(const char *text)
{
    std::fprintf(stderr, "grifo_bringup_sim: %s\nusage: grifo_bringup_sim --params FILE\n", text);
    return 2;
}

}  // namespace

int main(int argc, char **argv)
{
    std::string params_path;
    for (int i = 1; i < argc; i++) {
        std::string option = argv[i];
        if (option == "--params" && i + 1 < argc)
            params_path = argv[++i];
        else
            return usage(("unknown or incomplete option " + option).c_str());
    }
    if (params_path.empty()) return usage("--params is required");

    grifo_params params;
    if (!read_plant_file(params_path, params, "grifo_bringup_sim")) return 2;

    std::clock_t start = std::clock();
    Report       report;
    {
        Bench bench(params);
        Run   run(bench, report);
        run.cold_start();
        run.bands();
        run.frequency_change();
        run.timeout();
        run.lock_lost();
        run.reference_lost();
        run.band_fail();
        run.out_of_range();
        if (bench.bus_hangs) {
            report.check_fails++;
            std::printf("check bus: FAIL, %ld APB transfers never completed\n", bench.bus_hangs);
        }
        if (bench.refused) {
            report.check_fails++;
            std::printf("check bus: FAIL, %ld writes refused with PSLVERR\n", bench.refused);
        }
    }
    trim_fail(params, report);

    std::printf("checks = %d\n", report.checks);
    std::printf("check_failures = %d\n", report.check_fails);
    std::printf("bands_tried = %d\n", report.bands_tried);
    std::printf("bringup_missed = %d\n", report.missed);
    std::printf("cpu_s = %.2f\n", double(std::clock() - start) / CLOCKS_PER_SEC);
    return 0;
}
