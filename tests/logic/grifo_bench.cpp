// =============================================================================
// grifo_bench.cpp   grifo_ctrl closed around the loop plant
// =============================================================================

#include <cmath>
#include <cstdarg>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <functional>
#include <string>
#include <vector>

#include "Vgrifo_ctrl___024root.h"
#include "ctrl_harness.h"

namespace {

// -----------------------------------------------------------------------------
// Register map
// -----------------------------------------------------------------------------

constexpr uint8_t ADDR_CTRL        = 0x00;
constexpr uint8_t ADDR_NINT        = 0x04;
constexpr uint8_t ADDR_NFRAC       = 0x08;
constexpr uint8_t ADDR_STATUS      = 0x0C;
constexpr uint8_t ADDR_CAL         = 0x10;
constexpr uint8_t ADDR_TRIM_TARGET = 0x14;
constexpr uint8_t ADDR_COUNT       = 0x18;
constexpr uint8_t ADDR_ID          = 0x1C;

constexpr uint32_t TRIM_TARGET_RESET = 27;

constexpr uint32_t ENABLE      = 1u << 0;
constexpr uint32_t START       = 1u << 1;
constexpr uint32_t FRAC_MODE   = 1u << 2;
constexpr uint32_t AUTO_RELOCK = 1u << 5;
constexpr uint32_t IRQ_EN      = 1u << 6;
constexpr uint32_t OVERRIDE    = 1u << 9;

constexpr uint32_t LOCK      = 1u << 0;
constexpr uint32_t BAND_FAIL = 1u << 2;
constexpr uint32_t TRIM_FAIL = 1u << 3;
constexpr uint32_t LOST      = 1u << 4;
constexpr uint32_t DRIFT     = 1u << 5;
constexpr uint32_t REF_OK    = 1u << 6;

constexpr uint32_t ID_VALUE = 0x47524946;

enum State { OFF = 0, BAND = 1, CLOSE = 2, TRIM = 3, RECLOSE = 4, LOCKED = 5, FAIL = 6 };

int state_of(uint32_t status) { return (status >> 8) & 15; }
int band_of(uint32_t status)  { return (status >> 16) & 15; }
int trim_of(uint32_t status)  { return (status >> 24) & 31; }

const char *state_name(int state)
{
    static const char *names[] = {"OFF", "BAND", "CLOSE", "TRIM", "RECLOSE", "LOCKED", "FAIL"};
    return state >= 0 && state <= 6 ? names[state] : "unknown";
}

// -----------------------------------------------------------------------------
// Timing
// -----------------------------------------------------------------------------

// every wait below is a count of PCLK cycles
constexpr int    POLL_CYCLES = 8;
constexpr double MODULUS     = 1048576.0;

// -----------------------------------------------------------------------------
// Bench
// -----------------------------------------------------------------------------

struct Bench : CtrlHarness {
    // monitors
    int       div_low        = 7;
    int       div_high       = 24;
    int       last_div_n     = -1;
    long      div_bad        = 0;
    int       div_bad_value  = -1;
    long long band_steps     = 0;
    long long trim_steps     = 0;
    long      pfd_bad        = 0;
    long      pump_bad       = 0;
    int       last_state     = OFF;
    int       last_relock    = 0;
    long      relocks        = 0;

    // reference edges, flags as the logic sees them, and flags forced by a case
    long      ref_edges      = 0;
    long      since_flag     = 0;
    int       last_lock      = 0;
    long      early_locks    = 0;
    std::function<bool(long)> force_late;
    std::vector<int> states;

    uint32_t              status = 0;
    std::function<void()> ramp;

    explicit Bench(const grifo_params &file_params) : CtrlHarness(file_params) { reset(); }

    int sequencer_state() const { return dut->rootp->grifo_ctrl__DOT__sequencer__DOT__state; }

    // a forced flag holds late high from one reference edge to the next
    int late_input(bool rising) override
    {
        if (rising) ref_edges++;
        int late = outputs.late;
        if (force_late && force_late(ref_edges)) late = 1;
        return late;
    }

    // LOCK may rise only after 256 clean reference cycles
    void after_step(bool rising) override
    {
        if (rising) {
            since_flag = dut->late || dut->early ? 0 : since_flag + 1;
            int lock = dut->rootp->grifo_ctrl__DOT__lock;
            if (lock && !last_lock && since_flag < 256) early_locks++;
            last_lock = lock;
        }
        monitor();
    }

    void after_cycle() override
    {
        if (ramp) ramp();
    }

    void monitor()
    {
        int div_n = dut->div_n;
        if (div_n != last_div_n) {
            if (div_n < div_low || div_n > div_high || div_n == 0 || div_n == 31) {
                div_bad++;
                if (div_bad_value < 0) div_bad_value = div_n;
            }
            last_div_n = div_n;
        }

        // pfd_en must stay low in BAND and TRIM, pump_en in TRIM
        int state = sequencer_state();
        if (state == BAND) band_steps++;
        if (state == TRIM) trim_steps++;
        if ((state == BAND || state == TRIM || dut->preset || dut->cal_up || dut->cal_dn) && dut->pfd_en)
            pfd_bad++;
        if (state == TRIM && dut->pump_en) pump_bad++;
        if (state != last_state) {
            states.push_back(state);
            last_state = state;
        }
        int relock = dut->rootp->grifo_ctrl__DOT__sequencer__DOT__relock_seen;
        if (relock != last_relock) relocks++;
        last_relock = relock;
    }

    // -------------------------------------------------------------------------
    // Status polling
    // -------------------------------------------------------------------------

    uint32_t poll()
    {
        status = read(ADDR_STATUS);
        return status;
    }

    // polls STATUS until the state is reached; false after the cycle limit
    bool wait_state(int wanted, long limit, const std::function<bool(uint32_t)> &check = nullptr)
    {
        for (long spent = 0; spent < limit; spent += POLL_CYCLES + 2) {
            idle(POLL_CYCLES);
            poll();
            if (check && !check(status)) return false;
            if (state_of(status) == wanted) return true;
        }
        return false;
    }

    // a relock shows in STATUS a few cycles after its cause, so the old
    // LOCKED must be gone before LOCKED is waited for
    bool wait_relock(long limit, const std::function<bool(uint32_t)> &check = nullptr)
    {
        long spent = 0;
        for (; spent < limit; spent += POLL_CYCLES + 2) {
            idle(POLL_CYCLES);
            poll();
            if (check && !check(status)) return false;
            if (state_of(status) != LOCKED) break;
        }
        return wait_state(LOCKED, limit - spent, check);
    }

    bool seen(int state) const
    {
        for (int value : states)
            if (value == state) return true;
        return false;
    }
};

// -----------------------------------------------------------------------------
// Case results
// -----------------------------------------------------------------------------

struct Result {
    bool        pass = true;
    std::string reason;
    std::string note;

    void fail(const std::string &text)
    {
        reason += (pass ? "" : "; ") + text;
        pass = false;
    }
};

std::string format(const char *pattern, ...) __attribute__((format(printf, 1, 2)));

std::string format(const char *pattern, ...)
{
    char    text[512];
    va_list arguments;
    va_start(arguments, pattern);
    vsnprintf(text, sizeof text, pattern, arguments);
    va_end(arguments);
    return text;
}

// checks that every case makes whatever it does
void common_checks(Bench &bench, Result &result)
{
    if (bench.bus_hangs)
        result.fail(format("%ld APB accesses never completed", bench.bus_hangs));
    if (bench.div_bad)
        result.fail(format("div_n took %ld values outside %d..%d, first %d", bench.div_bad,
                           bench.div_low, bench.div_high, bench.div_bad_value));
    if (bench.pfd_bad)
        result.fail(format("pfd_en high for %ld steps in BAND or TRIM", bench.pfd_bad));
    if (bench.pump_bad)
        result.fail(format("pump_en high for %ld steps in TRIM", bench.pump_bad));
    if (bench.early_locks)
        result.fail(format("lock rose %ld times within 256 cycles of a flag", bench.early_locks));
}

// 100 us of PCLK, four times the cold start budget
const long START_LIMIT = cycles(100e-6);

bool cold_start(Bench &bench, Result &result, int nint, uint32_t nfrac, uint32_t extra)
{
    if (bench.write(ADDR_NINT, nint)) result.fail(format("NINT %d refused", nint));
    if (bench.write(ADDR_NFRAC, nfrac)) result.fail("NFRAC refused");
    bench.write(ADDR_CTRL, ENABLE | START | extra);
    if (!bench.wait_state(LOCKED, START_LIMIT)) {
        result.fail(format("no LOCKED within 100 us (state %s, status 0x%08x)",
                           state_name(state_of(bench.status)), bench.status));
        return false;
    }
    return true;
}

void check_frequency(Bench &bench, Result &result, double ratio, double limit_ppm)
{
    double target = ratio * bench.params.f_ref;
    double error  = (grifo_plant_frequency(&bench.plant) / target - 1) * 1e6;
    if (std::fabs(error) > limit_ppm)
        result.fail(format("ring %.1f ppm off %.4g Hz at LOCKED", error, target));
}

// -----------------------------------------------------------------------------
// Cases
// -----------------------------------------------------------------------------

// band frequency at preset vcoarse, from the plant's own table
double preset_frequency(const grifo_params &params, int band)
{
    const double *vc = params.band_vc[band];
    const double *f  = params.band_f[band];
    double        middle = params.vdd / 2;
    for (int i = 1; i < params.band_points; i++)
        if (middle <= vc[i])
            return f[i - 1] + (f[i] - f[i - 1]) * (middle - vc[i - 1]) / (vc[i] - vc[i - 1]);
    return f[params.band_points - 1];
}

// The search resolves 1/64 of the target, so a band within 2 % of the
// nearest one's distance is accepted. The trim code expected from the
// plant's own gain must be met within two codes.
void check_calibration(Bench &bench, Result &result, double target)
{
    const grifo_params &params = bench.params;
    int    band    = bench.dut->band;
    int    nearest = 0;
    for (int k = 1; k < params.bands; k++)
        if (std::fabs(std::log(preset_frequency(params, k) / target))
            < std::fabs(std::log(preset_frequency(params, nearest) / target)))
            nearest = k;
    double off_band    = std::fabs(preset_frequency(params, band) / target - 1);
    double off_nearest = std::fabs(preset_frequency(params, nearest) / target - 1);
    if (off_band > off_nearest + 0.02)
        result.fail(format("band %d is %.1f %% off, band %d %.1f %%", band, 100 * off_band,
                           nearest, 100 * off_nearest));

    double step       = params.icp * 4 / 16 * params.rb * params.band_kf[band];
    double difference = 2 * 256 * step / target;
    double expected   = 16 * TRIM_TARGET_RESET / difference;
    int    trim       = bench.dut->trim;
    if (std::fabs(trim - expected) > 2)
        result.fail(format("trim %d, %.1f expected from the plant's gain", trim, expected));
    result.note += format("band %d (nearest %d), trim %d (expected %.1f), at %.2f us",
                          band, nearest, trim, expected, bench.time() * 1e6);
}

Result cold(const grifo_params &params, int nint)
{
    Result result;
    Bench  bench(params);
    if (cold_start(bench, result, nint, 0, 0)) {
        if (!(bench.status & LOCK)) result.fail("LOCK clear in LOCKED");
        if (bench.status & (BAND_FAIL | TRIM_FAIL | LOST))
            result.fail(format("status 0x%08x", bench.status));
        check_frequency(bench, result, nint, 1000);
        check_calibration(bench, result, nint * params.f_ref);

        // the last window counted was the 256-cycle count with the legs down
        uint32_t count = bench.read(ADDR_COUNT);
        if (count < 200 || count > 256) result.fail(format("COUNT %u after the trim", count));
    }
    common_checks(bench, result);
    return result;
}

Result nint_step(const grifo_params &params)
{
    Result result;
    Bench  bench(params);
    if (cold_start(bench, result, 15, 0, 0)) {
        bench.div_low  = 15 - 3;
        bench.div_high = 16 + 4;
        bench.states.clear();
        // NINT and NFRAC back to back, as driver code writes them
        if (bench.write(ADDR_NINT, 16)) result.fail("NINT 16 refused");
        if (bench.write(ADDR_NFRAC, 0)) result.fail("NFRAC 0 refused");
        if (!bench.wait_relock(START_LIMIT, [](uint32_t status) { return state_of(status) != FAIL; }))
            result.fail(format("no LOCKED after NINT 16 (state %s)", state_name(state_of(bench.status))));
        else if (!bench.seen(BAND))
            result.fail("NINT write did not relock through BAND");
        if (bench.dut->div_n != 16) result.fail(format("div_n %d after the write", bench.dut->div_n));
        check_frequency(bench, result, 16, 1000);
    }
    common_checks(bench, result);
    return result;
}

// Every pair of writes must reach the sequencer as a relock, whatever the
// phase of the writes against the word crossing.
Result relock_writes(const grifo_params &params)
{
    Result result;
    Bench  bench(params);
    if (cold_start(bench, result, 15, 0, 0)) {
        int missed = 0;
        for (int offset = 0; offset < 8; offset++) {
            long before = bench.relocks;
            bench.idle(offset);
            bench.write(ADDR_NINT, 15 + offset % 2);
            bench.write(ADDR_NFRAC, 0);
            bench.idle(40);
            if (bench.relocks == before) missed++;
        }
        if (missed) result.fail(format("%d of 8 write pairs raised no relock", missed));
        if (!bench.wait_relock(START_LIMIT))
            result.fail(format("no LOCKED after the writes (state %s)", state_name(state_of(bench.status))));
        check_frequency(bench, result, 16, 1000);
    }
    common_checks(bench, result);
    return result;
}

// Flags forced on chosen reference cycles: three within 256 or four over
// 258 cycles keep the lock, four within 256 lose it, and one every 200
// cycles holds LOCK off.
Result lock_detector(const grifo_params &params)
{
    Result result;
    Bench  bench(params);
    if (cold_start(bench, result, 15, 0, 0)) {
        auto pattern = [&bench](const std::vector<long> &offsets) {
            long start = bench.ref_edges + 8;
            bench.force_late = [start, offsets](long edge) {
                for (long offset : offsets)
                    if (edge == start + offset) return true;
                return false;
            };
            bench.idle(cycles((offsets.back() + 40) * 20e-9));
            bench.force_late = nullptr;
            bench.poll();

            // the next pattern starts when these flags have aged out
            bench.idle(cycles(300 * 20e-9));
            return bench.status;
        };

        uint32_t status = pattern({0, 100, 200});
        if (status & LOST) result.fail("LOST after three flags in 256 cycles");
        status = pattern({0, 86, 172, 258});
        if (status & LOST) result.fail("LOST after four flags over 259 cycles");
        if (!(status & LOCK)) result.fail("LOCK cleared without LOST");
        status = pattern({0, 85, 170, 255});
        if (!(status & LOST)) result.fail("LOST clear after four flags in 256 cycles");
        if (status & LOCK) result.fail("LOCK still set after four flags in 256 cycles");

        // one flag every 200 cycles, far apart enough never to raise LOST
        long start = bench.ref_edges;
        bench.force_late = [start](long edge) { return edge > start && (edge - start) % 200 == 0; };
        bench.states.clear();
        bench.idle(cycles(3000 * 20e-9));
        bench.force_late = nullptr;
        if (bench.seen(LOCKED)) result.fail("LOCKED with a flag every 200 cycles");
        if (!bench.wait_state(LOCKED, START_LIMIT))
            result.fail(format("no LOCKED once the flags stopped (state %s)", state_name(state_of(bench.status))));
    }
    common_checks(bench, result);
    return result;
}

Result frac_lock(const grifo_params &params)
{
    Result         result;
    Bench          bench(params);
    const uint32_t nfrac = 314573;
    if (cold_start(bench, result, 14, nfrac, FRAC_MODE)) {
        if (!(bench.status & LOCK)) result.fail("LOCK clear in LOCKED");
        if (!bench.dut->window_en) result.fail("window_en low in fractional mode");
    }
    common_checks(bench, result);
    return result;
}

Result frac_leave(const grifo_params &params)
{
    Result         result;
    Bench          bench(params);
    const uint32_t nfrac = 314573;
    if (cold_start(bench, result, 14, nfrac, FRAC_MODE)) {
        bench.states.clear();
        bench.write(ADDR_CTRL, ENABLE | START);
        bool lost = false;
        bool locked = bench.wait_relock(START_LIMIT, [&](uint32_t status) {
            lost |= (status & LOST) != 0;
            return true;
        });
        if (lost) result.fail("LOST set on leaving fractional mode");
        if (!locked) result.fail(format("no LOCKED after leaving (state %s)", state_name(state_of(bench.status))));
        if (!bench.seen(BAND)) result.fail("leaving fractional mode did not relock");
        if (bench.dut->window_en) result.fail("window_en high in integer mode");
    }
    common_checks(bench, result);
    return result;
}

// band and trim from CAL, with the search and the trim skipped
Result override(const grifo_params &params)
{
    Result result;
    Bench  bench(params);
    double target  = 15 * params.f_ref;
    int    nearest = 0;
    for (int k = 1; k < params.bands; k++)
        if (std::fabs(std::log(preset_frequency(params, k) / target))
            < std::fabs(std::log(preset_frequency(params, nearest) / target)))
            nearest = k;
    const int trim = 19;
    if (bench.write(ADDR_CAL, OVERRIDE | trim << 4 | nearest)) result.fail("CAL refused");
    if (cold_start(bench, result, 15, 0, 0)) {
        if (bench.dut->band != nearest) result.fail(format("band %d, CAL holds %d", bench.dut->band, nearest));
        if (bench.dut->trim != trim) result.fail(format("trim %d, CAL holds %d", bench.dut->trim, trim));
        if (bench.seen(TRIM)) result.fail("TRIM ran with OVERRIDE");
        if (bench.status & (BAND_FAIL | TRIM_FAIL)) result.fail(format("status 0x%08x", bench.status));
        check_frequency(bench, result, 15, 1000);
    }
    common_checks(bench, result);
    return result;
}

Result trim_fail(const grifo_params &params)
{
    // a fine pump at a quarter of its current needs code 64
    grifo_params weak = params;
    weak.icp    *= 0.25;
    weak.offset *= 0.25;

    Result result;
    Bench  bench(weak);
    bench.write(ADDR_NINT, 15);
    bench.write(ADDR_CTRL, ENABLE | START);
    if (!bench.wait_state(FAIL, START_LIMIT))
        result.fail(format("no FAIL (state %s)", state_name(state_of(bench.status))));
    if (!(bench.status & TRIM_FAIL)) result.fail(format("TRIM_FAIL clear, status 0x%08x", bench.status));
    if (bench.status & BAND_FAIL) result.fail("BAND_FAIL set");
    if (bench.dut->trim != 31) result.fail(format("trim %d, not clamped to 31", bench.dut->trim));
    result.note += format("status 0x%08x", bench.status);
    common_checks(bench, result);
    return result;
}

Result band_fail(const grifo_params &params)
{
    // every band two and a half times faster, so 500 MHz is below band 15, the slowest
    Result result;
    Bench  bench(params);
    bench.plant.freq_scale = 2.5;
    bench.write(ADDR_NINT, 10);
    bench.write(ADDR_CTRL, ENABLE | START);
    if (!bench.wait_state(FAIL, START_LIMIT))
        result.fail(format("no FAIL (state %s)", state_name(state_of(bench.status))));
    if (!(bench.status & BAND_FAIL)) result.fail(format("BAND_FAIL clear, status 0x%08x", bench.status));
    if (bench.seen(TRIM)) result.fail("trim ran after a failed band search");
    result.note += format("status 0x%08x", bench.status);
    common_checks(bench, result);
    return result;
}

Result ref_absent(const grifo_params &params)
{
    Result result;
    Bench  bench(params);
    bench.plant.ref_running = 0;
    bench.write(ADDR_NINT, 15);
    bench.write(ADDR_CTRL, ENABLE | START);

    const uint8_t addresses[] = {ADDR_CTRL, ADDR_NINT, ADDR_NFRAC, ADDR_STATUS, ADDR_CAL,
                                 ADDR_TRIM_TARGET, ADDR_COUNT, ADDR_ID, 0x20};
    long accesses = 0;
    for (long round = 0; round < cycles(20e-6) / 30; round++) {
        for (uint8_t address : addresses) {
            bench.read(address);
            accesses++;
        }
        bench.write(ADDR_TRIM_TARGET, TRIM_TARGET_RESET);
        accesses++;
    }
    uint32_t status = bench.poll();
    bool     id_error = false;
    if (bench.read(ADDR_ID, &id_error) != ID_VALUE || id_error) result.fail("ID wrong");
    if (status & REF_OK) result.fail("REF_OK set without a reference");
    if (status & LOCK) result.fail("LOCK set without a reference");
    if (state_of(status) != OFF) result.fail(format("state %s", state_name(state_of(status))));
    if (bench.dut->ana_en || bench.dut->pfd_en) result.fail("ana_en or pfd_en high");
    if (!bench.dut->pll_en) result.fail("pll_en low with ENABLE set");
    if (bench.bus_hangs == 0 && accesses < 100) result.fail("too few accesses made");
    common_checks(bench, result);
    return result;
}

Result ref_lost(const grifo_params &params)
{
    Result result;
    Bench  bench(params);
    if (cold_start(bench, result, 15, 0, IRQ_EN)) {
        if (bench.status & LOST) result.fail("LOST set before the loss");
        if (bench.dut->irq) result.fail("irq high before the loss");
        bench.plant.ref_running = 0;
        bench.idle(cycles(3e-6));
        uint32_t status = bench.poll();
        if (status & LOCK) result.fail("LOCK still set");
        if (!(status & LOST)) result.fail("LOST clear");
        if (status & REF_OK) result.fail("REF_OK still set");
        if (!bench.dut->irq) result.fail("irq low with LOST and IRQ_EN");

        // LOST is cleared by writing one to it
        bench.write(ADDR_STATUS, LOST);
        bench.idle(4);
        if (bench.poll() & LOST) result.fail("LOST not cleared by a write of one");
        if (bench.dut->irq) result.fail("irq still high after LOST was cleared");
    }
    common_checks(bench, result);
    return result;
}

// the reference comes back and the loop relocks from a new band search
Result ref_return(const grifo_params &params)
{
    Result result;
    Bench  bench(params);
    if (cold_start(bench, result, 15, 0, AUTO_RELOCK)) {
        bench.plant.ref_running = 0;
        bench.idle(cycles(3e-6));
        if (!(bench.poll() & LOST)) result.fail("LOST clear while the reference is stopped");
        bench.states.clear();
        bench.plant.ref_running = 1;
        if (!bench.wait_relock(START_LIMIT))
            result.fail(format("no LOCKED after the reference returned (state %s)",
                               state_name(state_of(bench.status))));
        else if (!bench.seen(BAND))
            result.fail("the relock did not go through BAND");
        if (!(bench.status & REF_OK)) result.fail("REF_OK clear after the reference returned");
        if (bench.status & LOCK) check_frequency(bench, result, 15, 1000);
        result.note += format("status 0x%08x at %.2f us", bench.status, bench.time() * 1e6);
    }
    common_checks(bench, result);
    return result;
}

Result enable_off(const grifo_params &params)
{
    Result result;
    Bench  bench(params);
    if (cold_start(bench, result, 15, 0, 0)) {
        bench.write(ADDR_CTRL, START);
        bench.idle(2);
        auto &dut = *bench.dut;
        int   high = dut.pll_en + dut.ana_en + dut.pfd_en + dut.pump_en + dut.preset
                   + dut.window_en + dut.cal_up + dut.cal_dn;
        if (high) result.fail(format("%d analog enables high after ENABLE low", high));
        bench.idle(cycles(2e-6));
        uint32_t status = bench.poll();
        if (state_of(status) != OFF) result.fail(format("state %s with ENABLE low", state_name(state_of(status))));
        if (status & (LOCK | LOST)) result.fail(format("status 0x%08x with ENABLE low", status));
        if (bench.sequencer_state() != OFF) result.fail("sequencer not in OFF");

        bench.states.clear();
        bench.write(ADDR_CTRL, ENABLE | START);
        if (!bench.wait_state(LOCKED, START_LIMIT))
            result.fail(format("no LOCKED after ENABLE (state %s)", state_name(state_of(bench.status))));
        if (bench.states.empty() || bench.states[0] != BAND)
            result.fail(format("first state after ENABLE %s, not BAND",
                               bench.states.empty() ? "none" : state_name(bench.states[0])));

        // A disable about as long as the REF_OK time-out is no lost
        // reference. Gaps of a few cycles either way are tried.
        for (int gap = 24; gap <= 32; gap += 2) {
            bench.write(ADDR_CTRL, START);
            bench.idle(gap);
            bench.write(ADDR_CTRL, ENABLE | START);
            bench.idle(cycles(2e-6));
        }
        bool lost = false;
        if (!bench.wait_state(LOCKED, START_LIMIT, [&](uint32_t status) {
                lost |= (status & LOST) != 0;
                return true;
            }))
            result.fail("no LOCKED after a quick disable and enable");
        if (lost) result.fail("LOST set by a quick disable and enable");
    }
    common_checks(bench, result);
    return result;
}

// the ring slows by a fraction each PCLK cycle until a limit
void start_ramp(Bench &bench, double rate_per_us, double lowest)
{
    double change = rate_per_us * PCLK_PERIOD / 1e-6;
    bench.ramp = [&bench, change, lowest]() {
        if (bench.plant.freq_scale > lowest) bench.plant.freq_scale -= change;
    };
}

// The ring slows slowly enough for the loop to follow until vcoarse reaches
// its end, where DRIFT must come first and LOST once the loop slips.
Result range_slip(const grifo_params &params)
{
    Result result;
    Bench  bench(params);
    if (cold_start(bench, result, 20, 0, 0)) {
        start_ramp(bench, 0.002, 0.5);
        bool   lost = false;
        double drift_scale = 0;
        for (long spent = 0; spent < cycles(250e-6) && !lost; spent += POLL_CYCLES + 2) {
            bench.idle(POLL_CYCLES);
            bench.poll();
            lost = (bench.status & LOST) != 0;
            if (drift_scale == 0 && (bench.status & DRIFT)) drift_scale = bench.plant.freq_scale;
        }
        bench.ramp = nullptr;
        if (!lost) result.fail(format("LOST clear at scale %.3f", bench.plant.freq_scale));
        if (drift_scale == 0) result.fail("LOST without reaching the range end (DRIFT clear)");
        if (bench.status & LOCK) result.fail("LOCK still set with LOST");
        result.note += format("DRIFT at scale %.3f, LOST at scale %.3f, vcoarse %.3f V, status 0x%08x",
                              drift_scale, bench.plant.freq_scale, bench.plant.vcoarse, bench.status);
    }
    common_checks(bench, result);
    return result;
}

Result drift_relock(const grifo_params &params)
{
    Result result;
    Bench  bench(params);
    if (cold_start(bench, result, 15, 0, AUTO_RELOCK)) {
        bench.states.clear();
        start_ramp(bench, 0.005, 0.6);
        bool drift = false;
        for (long spent = 0; spent < cycles(80e-6) && !drift; spent += POLL_CYCLES + 2) {
            bench.idle(POLL_CYCLES);
            drift = (bench.poll() & DRIFT) != 0;
        }
        bench.ramp = nullptr;
        result.note += format("DRIFT at scale %.3f, vcoarse %.3f V, status 0x%08x; ", bench.plant.freq_scale,
                              bench.plant.vcoarse, bench.status);
        if (!drift) {
            result.fail(format("DRIFT clear at scale %.3f", bench.plant.freq_scale));
        } else {
            if (!bench.wait_relock(START_LIMIT))
                result.fail(format("no relock after DRIFT (state %s)", state_name(state_of(bench.status))));
            else if (!bench.seen(BAND))
                result.fail("DRIFT did not relock through BAND");
            if (bench.dut->vc_low || bench.dut->vc_high) result.fail("vcoarse still at a rail after relock");
            result.note += format("relocked in band %d, vcoarse %.3f V", bench.dut->band, bench.plant.vcoarse);
        }
    }
    common_checks(bench, result);
    return result;
}

Result pfd_in_calibration(const grifo_params &params)
{
    Result result;
    Bench  bench(params);
    cold_start(bench, result, 15, 0, 0);
    if (bench.band_steps == 0) result.fail("BAND never ran");
    if (bench.trim_steps == 0) result.fail("TRIM never ran");
    common_checks(bench, result);
    return result;
}

Result bad_bus(const grifo_params &params)
{
    Result result;
    Bench  bench(params);
    bool   error = false;

    uint32_t before = bench.read(ADDR_NINT);
    for (uint32_t value : {9u, 21u, 0u, 31u, 0x10000010u}) {
        if (!bench.write(ADDR_NINT, value)) result.fail(format("NINT %u accepted", value));
        uint32_t after = bench.read(ADDR_NINT);
        if (after != before) result.fail(format("NINT %u changed the register to %u", value, after));
    }
    if (bench.write(ADDR_NINT, 12)) result.fail("NINT 12 refused");
    if (bench.read(ADDR_NINT, &error) != 12 || error) result.fail("NINT 12 not kept");

    for (uint8_t address : {0x20, 0x24, 0x80, 0xFC, 0x01, 0x0E}) {
        uint32_t value = bench.read(address, &error);
        if (value != 0 || !error)
            result.fail(format("address 0x%02x read 0x%08x, PSLVERR %d", address, value, error));
        if (!bench.write(address, 0xFFFFFFFF)) result.fail(format("write to 0x%02x accepted", address));
    }

    if (!bench.write(ADDR_TRIM_TARGET, 0)) result.fail("TRIM_TARGET 0 accepted");
    if (!bench.write(ADDR_TRIM_TARGET, 256)) result.fail("TRIM_TARGET 256 accepted");
    if (bench.read(ADDR_TRIM_TARGET) != TRIM_TARGET_RESET)
        result.fail(format("TRIM_TARGET lost its reset value %u", TRIM_TARGET_RESET));
    if (!bench.write(ADDR_CAL, 0x203)) result.fail("CAL with TRIM 0 accepted");
    if (!bench.write(ADDR_NFRAC, 1u << 20)) result.fail("NFRAC 2^20 accepted");
    if (!bench.write(ADDR_ID, 0)) result.fail("write to ID accepted");
    if (bench.read(ADDR_ID, &error) != ID_VALUE || error) result.fail("ID wrong");
    if (bench.read(ADDR_CTRL, &error) != 0 || error) result.fail("CTRL not zero after reset");
    common_checks(bench, result);
    return result;
}

// -----------------------------------------------------------------------------
// Case list
// -----------------------------------------------------------------------------

struct Case {
    const char *name;
    std::function<Result(const grifo_params &)> run;
};

const std::vector<Case> &case_list()
{
    static const std::vector<Case> list = {
        {"cold_500",        [](const grifo_params &p) { return cold(p, 10); }},
        {"cold_750",        [](const grifo_params &p) { return cold(p, 15); }},
        {"cold_1000",       [](const grifo_params &p) { return cold(p, 20); }},
        {"nint_step",       nint_step},
        {"relock_writes",   relock_writes},
        {"lock_detector",   lock_detector},
        {"frac_lock",       frac_lock},
        {"frac_leave",      frac_leave},
        {"override",        override},
        {"trim_fail",       trim_fail},
        {"band_fail",       band_fail},
        {"ref_absent",      ref_absent},
        {"ref_lost",        ref_lost},
        {"ref_return",      ref_return},
        {"enable_off",      enable_off},
        {"range_slip",      range_slip},
        {"drift_relock",    drift_relock},
        {"pfd_off_in_cal",  pfd_in_calibration},
        {"bad_bus",         bad_bus},
    };
    return list;
}

// -----------------------------------------------------------------------------
// Cold start mode
// -----------------------------------------------------------------------------

int cold_start_report(const grifo_params &params, double target_hz, int nint, long nfrac,
                      bool fractional, double stop)
{
    Bench bench(params);
    double ratio = nint + nfrac / MODULUS;
    double wanted = ratio * params.f_ref;

    bench.write(ADDR_NINT, nint);
    bench.write(ADDR_NFRAC, nfrac);
    bench.write(ADDR_CTRL, ENABLE | START | (fractional ? FRAC_MODE : 0));
    double enabled = bench.time();

    // settling is judged at each reference edge
    double last_unsettled = enabled;
    bool   any_sample     = false;
    int    last_ref       = bench.outputs.ref_clk;
    double lock_time      = -1;
    auto   check = [&]() {
        if (bench.outputs.ref_clk && !last_ref) {
            double frequency_error = grifo_plant_frequency(&bench.plant) / wanted - 1;
            double phase_error     = grifo_plant_phase_error(&bench.plant);
            any_sample = true;
            if (std::fabs(frequency_error) > 100e-6 || std::fabs(phase_error) > 100e-12)
                last_unsettled = bench.time();
        }
        last_ref = bench.outputs.ref_clk;
    };

    bench.watch = check;
    for (long spent = 0; spent < cycles(stop); spent += POLL_CYCLES + 2) {
        bench.idle(POLL_CYCLES);
        if (lock_time < 0 && (bench.poll() & LOCK)) lock_time = bench.time();
    }
    bench.watch = nullptr;

    uint32_t status = bench.poll();
    std::printf("band = %d\n", band_of(status));
    std::printf("trim = %d\n", trim_of(status));
    std::printf("state = %d\n", state_of(status));
    std::printf("band_fail = %d\n", (status & BAND_FAIL) ? 1 : 0);
    std::printf("trim_fail = %d\n", (status & TRIM_FAIL) ? 1 : 0);
    if (any_sample && last_unsettled < bench.time() - 1e-6)
        std::printf("cold_start_us = %.3f\n", (last_unsettled - enabled) * 1e6);
    else
        std::printf("note: never settled\n");
    if (lock_time >= 0) std::printf("lock_us = %.3f\n", (lock_time - enabled) * 1e6);
    std::printf("note: target %.6g Hz, N %d + %ld / 2^20, %s mode\n", target_hz, nint, nfrac,
                fractional ? "fractional" : "integer");
    return 0;
}

// -----------------------------------------------------------------------------
// Options
// -----------------------------------------------------------------------------

int usage(const char *text)
{
    std::fprintf(stderr, "grifo_bench: %s\n"
                 "usage: grifo_bench --params FILE [--case NAME ...] [--verbose]\n"
                 "       grifo_bench --params FILE --start TARGET_HZ [--nint N --nfrac F] [--frac] [--stop SECONDS]\n",
                 text);
    return 2;
}

bool number(const char *text, double &value)
{
    char *end = nullptr;
    value = std::strtod(text, &end);
    return end != text && *end == '\0' && std::isfinite(value);
}

}  // namespace

int main(int argc, char **argv)
{
    std::string              params_path;
    std::vector<std::string> names;
    double                   target = 0, stop = 60e-6, nint_value = -1, nfrac_value = 0;
    bool                     start = false, fractional = false, verbose = false;

    for (int i = 1; i < argc; i++) {
        std::string option = argv[i];
        bool        has_value = i + 1 < argc;
        if (option == "--params" && has_value) {
            params_path = argv[++i];
        } else if (option == "--case" && has_value) {
            names.push_back(argv[++i]);
        } else if (option == "--start" && has_value) {
            start = true;
            if (!number(argv[++i], target) || target <= 0) return usage("bad --start");
        } else if (option == "--nint" && has_value) {
            if (!number(argv[++i], nint_value)) return usage("bad --nint");
        } else if (option == "--nfrac" && has_value) {
            if (!number(argv[++i], nfrac_value)) return usage("bad --nfrac");
        } else if (option == "--stop" && has_value) {
            if (!number(argv[++i], stop) || stop <= 0) return usage("bad --stop");
        } else if (option == "--frac") {
            fractional = true;
        } else if (option == "--verbose") {
            verbose = true;
        } else {
            return usage(("unknown or incomplete option " + option).c_str());
        }
    }
    if (params_path.empty()) return usage("--params is required");

    grifo_params params;
    if (!read_plant_file(params_path, params, "grifo_bench")) return 2;

    if (start) {
        if (!names.empty()) return usage("--case and --start exclude each other");
        int nint = nint_value >= 0 ? (int)nint_value : (int)std::lround(target / params.f_ref);
        if (nint < 10 || nint > 20 || (nint_value >= 0 && nint != nint_value))
            return usage("NINT must be a whole number from 10 to 20");
        if (nfrac_value < 0 || nfrac_value >= MODULUS || nfrac_value != std::floor(nfrac_value))
            return usage("NFRAC must be a whole number below 2^20");
        return cold_start_report(params, target, nint, (long)nfrac_value, fractional, stop);
    }

    std::vector<const Case *> chosen;
    for (const std::string &name : names) {
        const Case *found = nullptr;
        for (const Case &entry : case_list())
            if (name == entry.name) found = &entry;
        if (!found) return usage(("no case " + name).c_str());
        chosen.push_back(found);
    }
    if (chosen.empty())
        for (const Case &entry : case_list()) chosen.push_back(&entry);

    int failures = 0;
    for (const Case *entry : chosen) {
        Result result = entry->run(params);
        if (result.pass) {
            std::printf("case %s: pass\n", entry->name);
        } else {
            std::printf("case %s: FAIL %s\n", entry->name, result.reason.c_str());
            failures++;
        }
        if (verbose && !result.note.empty()) std::printf("note: %s: %s\n", entry->name, result.note.c_str());
        std::fflush(stdout);
    }
    std::printf("failures = %d\n", failures);
    return 0;
}
