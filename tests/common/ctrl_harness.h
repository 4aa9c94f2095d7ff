// =============================================================================
// ctrl_harness.h   grifo_ctrl stepped with the loop plant
// =============================================================================

#pragma once

#include <cmath>
#include <cstdint>
#include <cstdio>
#include <functional>
#include <memory>
#include <string>

#include "Vgrifo_ctrl.h"
#include "plant.h"
#include "verilated.h"

// -----------------------------------------------------------------------------
// Timing
// -----------------------------------------------------------------------------

// The plant step is 20 ps and PCLK runs at 23 ns, apart from the reference.
constexpr double STEP            = 20e-12;
constexpr int    PCLK_HALF_STEPS = 575;
constexpr double PCLK_PERIOD     = 2 * PCLK_HALF_STEPS * STEP;

inline long cycles(double seconds) { return std::lround(seconds / PCLK_PERIOD); }

// -----------------------------------------------------------------------------
// Plant file
// -----------------------------------------------------------------------------

// false, with the reason on stderr, when the file cannot be read
inline bool read_plant_file(const std::string &path, grifo_params &params, const char *program)
{
    char error[512];
    if (grifo_params_read(path.c_str(), &params, error, sizeof error) == 0) return true;
    std::fprintf(stderr, "%s: %s\n", program, error);
    return false;
}

// -----------------------------------------------------------------------------
// Logic and plant
// -----------------------------------------------------------------------------

class CtrlHarness {
public:
    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vgrifo_ctrl>      dut;
    grifo_params                      params;
    grifo_plant                       plant;
    grifo_inputs                      inputs {};
    grifo_outputs                     outputs {};
    long long                         steps = 0;

    // APB outputs just before the rising PCLK edge
    uint32_t prdata_at_edge  = 0;
    bool     pslverr_at_edge = false;
    bool     pready_at_edge  = false;
    long     bus_hangs       = 0;

    std::function<void()> watch;

    explicit CtrlHarness(const grifo_params &file_params) : params(file_params)
    {
        context = std::make_unique<VerilatedContext>();
        context->randReset(1);
        dut = std::make_unique<Vgrifo_ctrl>(context.get());
        grifo_plant_start(&plant, &params);
    }

    virtual ~CtrlHarness() = default;

    double time() const { return steps * STEP; }

    // one plant step, and the logic evaluated when one of its inputs moved
    void step()
    {
        inputs.pll_en    = dut->pll_en;
        inputs.ana_en    = dut->ana_en;
        inputs.pfd_en    = dut->pfd_en;
        inputs.pump_en   = dut->pump_en;
        inputs.preset    = dut->preset;
        inputs.window_en = dut->window_en;
        inputs.cal_up    = dut->cal_up;
        inputs.cal_dn    = dut->cal_dn;
        inputs.band      = dut->band;
        inputs.trim      = dut->trim;
        inputs.div_n     = dut->div_n;
        grifo_plant_step(&plant, &inputs, STEP, &outputs);
        steps++;

        bool rising = outputs.ref_clk && !dut->ref_clk;
        int  late   = late_input(rising);
        if (outputs.ref_clk != dut->ref_clk || outputs.clk_div != dut->clk_div
            || late != dut->late || outputs.early != dut->early
            || outputs.vc_low != dut->vc_low || outputs.vc_high != dut->vc_high) {
            dut->ref_clk = outputs.ref_clk;
            dut->clk_div = outputs.clk_div;
            dut->late    = late;
            dut->early   = outputs.early;
            dut->vc_low  = outputs.vc_low;
            dut->vc_high = outputs.vc_high;
            dut->eval();
        }

        after_step(rising);
        if (watch) watch();
    }

    // one PCLK cycle, ending just after its rising edge
    void cycle()
    {
        for (int i = 0; i < PCLK_HALF_STEPS; i++) step();
        dut->PCLK = 0;
        dut->eval();
        for (int i = 0; i < PCLK_HALF_STEPS; i++) step();
        prdata_at_edge  = dut->PRDATA;
        pslverr_at_edge = dut->PSLVERR;
        pready_at_edge  = dut->PREADY;
        dut->PCLK = 1;
        dut->eval();
        after_cycle();
    }

    void idle(long count)
    {
        for (long i = 0; i < count; i++) cycle();
    }

    // -------------------------------------------------------------------------
    // APB master
    // -------------------------------------------------------------------------

    bool transfer(bool write, uint8_t address, uint32_t data, uint32_t &read_data, bool &error)
    {
        dut->PSEL    = 1;
        dut->PENABLE = 0;
        dut->PWRITE  = write;
        dut->PADDR   = address;
        dut->PWDATA  = write ? data : 0;
        dut->eval();
        cycle();

        dut->PENABLE = 1;
        dut->eval();
        bool done = false;
        for (int wait = 0; wait < 16 && !done; wait++) {
            cycle();
            done = pready_at_edge;
        }
        read_data = prdata_at_edge;
        error     = pslverr_at_edge;

        dut->PSEL    = 0;
        dut->PENABLE = 0;
        dut->PWRITE  = 0;
        dut->eval();
        if (!done) bus_hangs++;
        return done;
    }

    uint32_t read(uint8_t address, bool *error = nullptr)
    {
        uint32_t value = 0;
        bool     refused = false;
        transfer(false, address, 0, value, refused);
        if (error) *error = refused;
        return value;
    }

    // true when PSLVERR refused the write
    bool write(uint8_t address, uint32_t data)
    {
        uint32_t unused = 0;
        bool     refused = false;
        transfer(true, address, data, unused, refused);
        return refused;
    }

protected:
    // A bench calls reset() at the end of its own constructor, because the
    // reset cycles already run its hooks, and those use its own members.
    void reset()
    {
        // Verilator models an asynchronous reset by its edge, so every
        // register starts at ones and PRESETn then falls. The domain resets
        // (PRESETn and ENABLE) fall with it.
        dut->PCLK    = 1;
        dut->PRESETn = 1;
        dut->PSEL    = 0;
        dut->PENABLE = 0;
        dut->PWRITE  = 0;
        dut->PADDR   = 0;
        dut->PWDATA  = 0;
        dut->ref_clk = dut->clk_div = dut->late = dut->early = dut->vc_low = dut->vc_high = 0;
        dut->eval();
        dut->PRESETn = 0;
        dut->eval();
        idle(4);
        dut->PRESETn = 1;
        dut->eval();
        idle(2);
    }

    // bench hooks
    virtual int  late_input(bool) { return outputs.late; }
    virtual void after_step(bool) {}
    virtual void after_cycle() {}
};
