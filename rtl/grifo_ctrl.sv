// =============================================================================
// grifo_ctrl.sv   GRIFO control logic, top level
// =============================================================================

`timescale 1ns / 1ps

module grifo_ctrl (
    // APB slave on the SoC clock
    input  logic        PCLK,
    input  logic        PRESETn,
    input  logic        PSEL,
    input  logic        PENABLE,
    input  logic        PWRITE,
    input  logic [7:0]  PADDR,
    input  logic [31:0] PWDATA,
    output logic [31:0] PRDATA,
    output logic        PREADY,
    output logic        PSLVERR,
    output logic        irq,

    // clocks from the analog top
    input  logic        ref_clk,
    input  logic        clk_div,

    // flags from the analog top
    input  logic        late,
    input  logic        early,
    input  logic        vc_low,
    input  logic        vc_high,

    // controls to the analog top
    output logic        pll_en,
    output logic        ana_en,
    output logic        pfd_en,
    output logic        pump_en,
    output logic        preset,
    output logic        window_en,
    output logic        cal_up,
    output logic        cal_dn,
    output logic [3:0]  band,
    output logic [4:0]  trim,
    output logic [4:0]  div_n
);

    localparam int COUNT_WIDTH   = 11;
    localparam int TARGET_WIDTH  = 8;
    localparam int CONTROL_WIDTH = TARGET_WIDTH + 14;
    localparam int DIVIDER_WIDTH = 27;
    localparam int STATUS_WIDTH  = COUNT_WIDTH + 18;

    // -------------------------------------------------------------------------
    // Registers on PCLK
    // -------------------------------------------------------------------------

    logic                    enable, start, frac_mode, window_force, dither;
    logic                    auto_relock, override, relock, control_taken, ref_ok;
    logic [4:0]              nint;
    logic [19:0]             nfrac;
    logic [3:0]              cal_band;
    logic [4:0]              cal_trim;
    logic [TARGET_WIDTH-1:0] trim_target;
    logic [STATUS_WIDTH-1:0] status_word;

    grifo_regs #(
        .COUNT_WIDTH  (COUNT_WIDTH),
        .TARGET_WIDTH (TARGET_WIDTH)
    ) regs (
        .PCLK         (PCLK),
        .PRESETn      (PRESETn),
        .PSEL         (PSEL),
        .PENABLE      (PENABLE),
        .PWRITE       (PWRITE),
        .PADDR        (PADDR),
        .PWDATA       (PWDATA),
        .PRDATA       (PRDATA),
        .PREADY       (PREADY),
        .PSLVERR      (PSLVERR),
        .irq          (irq),
        .enable       (enable),
        .start        (start),
        .frac_mode    (frac_mode),
        .window_force (window_force),
        .dither       (dither),
        .auto_relock  (auto_relock),
        .override     (override),
        .nint         (nint),
        .nfrac        (nfrac),
        .cal_band     (cal_band),
        .cal_trim     (cal_trim),
        .trim_target  (trim_target),
        .relock       (relock),
        .relock_taken (control_taken),
        .ref_ok       (ref_ok),
        .status_lock  (status_word[0]),
        .band_fail    (status_word[1]),
        .trim_fail    (status_word[2]),
        .lost_toggle  (status_word[3]),
        .drift_toggle (status_word[4]),
        .state        (status_word[8:5]),
        .band         (status_word[12:9]),
        .trim         (status_word[17:13]),
        .count        (status_word[STATUS_WIDTH-1:18])
    );

    assign pll_en = enable;

    // -------------------------------------------------------------------------
    // Crossings
    // -------------------------------------------------------------------------

    localparam logic [CONTROL_WIDTH-1:0] CONTROL_RESET = {TARGET_WIDTH'(27), 5'd16, 9'd0};
    localparam logic [DIVIDER_WIDTH-1:0] DIVIDER_RESET = {22'd0, 5'd15};

    logic [CONTROL_WIDTH-1:0] control_word, ref_control;
    logic [DIVIDER_WIDTH-1:0] divider_word, div_word;
    logic [STATUS_WIDTH-1:0]  ref_status;
    logic                     ref_rst_n, div_rst_n;
    logic                     ref_late, ref_early, ref_vc_low, ref_vc_high, ref_ref_ok;

    assign control_word = {trim_target, cal_trim, cal_band, override, auto_relock,
                           frac_mode | window_force, start, relock};
    assign divider_word = {dither, frac_mode, nfrac, nint};

    grifo_sync #(
        .CONTROL_WIDTH (CONTROL_WIDTH),
        .CONTROL_RESET (CONTROL_RESET),
        .DIVIDER_WIDTH (DIVIDER_WIDTH),
        .DIVIDER_RESET (DIVIDER_RESET),
        .STATUS_WIDTH  (STATUS_WIDTH)
    ) sync (
        .PCLK             (PCLK),
        .PRESETn          (PRESETn),
        .enable           (enable),
        .control_word     (control_word),
        .control_taken    (control_taken),
        .divider_word     (divider_word),
        .status_word      (status_word),
        .ref_ok           (ref_ok),
        .ref_clk          (ref_clk),
        .ref_rst_n        (ref_rst_n),
        .ref_control_word (ref_control),
        .ref_status_word  (ref_status),
        .late             (late),
        .early            (early),
        .vc_low           (vc_low),
        .vc_high          (vc_high),
        .ref_late         (ref_late),
        .ref_early        (ref_early),
        .ref_vc_low       (ref_vc_low),
        .ref_vc_high      (ref_vc_high),
        .ref_ref_ok       (ref_ref_ok),
        .clk_div          (clk_div),
        .div_rst_n        (div_rst_n),
        .div_word         (div_word)
    );

    // -------------------------------------------------------------------------
    // Reference domain
    // -------------------------------------------------------------------------

    logic                    ref_relock, ref_start, ref_window, ref_auto_relock, ref_override;
    logic [3:0]              ref_cal_band;
    logic [4:0]              ref_cal_trim;
    logic [TARGET_WIDTH-1:0] ref_trim_target;

    assign {ref_trim_target, ref_cal_trim, ref_cal_band, ref_override, ref_auto_relock,
            ref_window, ref_start, ref_relock} = ref_control;

    logic                   count_start, count_done;
    logic [COUNT_WIDTH-1:0] count;
    logic                   band_start, band_load, band_count_start, band_done, band_fail;
    logic                   trim_start, trim_load, trim_count_start, trim_done, trim_fail;
    logic                   lock_enable, lock, lost;
    logic [3:0]             state;
    logic                   band_failed, trim_failed, lost_toggle, drift_toggle;

    assign count_start = band_count_start | trim_count_start;

    grifo_count #(
        .WIDTH (COUNT_WIDTH)
    ) counter (
        .clk_div     (clk_div),
        .div_rst_n   (div_rst_n),
        .ref_clk     (ref_clk),
        .ref_rst_n   (ref_rst_n),
        .start       (count_start),
        .long_window (state == 4'd3),
        .done        (count_done),
        .count       (count)
    );

    grifo_band #(
        .COUNT_WIDTH (COUNT_WIDTH)
    ) band_search (
        .ref_clk     (ref_clk),
        .ref_rst_n   (ref_rst_n),
        .start       (band_start),
        .load        (band_load),
        .load_band   (ref_cal_band),
        .count_start (band_count_start),
        .count_done  (count_done),
        .count       (count),
        .band        (band),
        .done        (band_done),
        .fail        (band_fail)
    );

    grifo_trim #(
        .COUNT_WIDTH  (COUNT_WIDTH),
        .TARGET_WIDTH (TARGET_WIDTH)
    ) trim_search (
        .ref_clk     (ref_clk),
        .ref_rst_n   (ref_rst_n),
        .start       (trim_start),
        .load        (trim_load),
        .load_code   (ref_override ? ref_cal_trim : 5'd16),
        .target      (ref_trim_target),
        .count_start (trim_count_start),
        .count_done  (count_done),
        .count       (count),
        .trim        (trim),
        .cal_up      (cal_up),
        .cal_dn      (cal_dn),
        .done        (trim_done),
        .fail        (trim_fail)
    );

    grifo_lock lock_detector (
        .ref_clk   (ref_clk),
        .ref_rst_n (ref_rst_n),
        .enable    (lock_enable),
        .ref_ok    (ref_ref_ok),
        .late      (ref_late),
        .early     (ref_early),
        .lock      (lock),
        .lost      (lost)
    );

    grifo_seq sequencer (
        .ref_clk      (ref_clk),
        .ref_rst_n    (ref_rst_n),
        .start        (ref_start),
        .relock       (ref_relock),
        .window_mode  (ref_window),
        .auto_relock  (ref_auto_relock),
        .override     (ref_override),
        .ref_ok       (ref_ref_ok),
        .vc_low       (ref_vc_low),
        .vc_high      (ref_vc_high),
        .band_start   (band_start),
        .band_load    (band_load),
        .band_done    (band_done),
        .band_fail    (band_fail),
        .trim_start   (trim_start),
        .trim_load    (trim_load),
        .trim_done    (trim_done),
        .trim_fail    (trim_fail),
        .lock_enable  (lock_enable),
        .lock         (lock),
        .lost         (lost),
        .ana_en       (ana_en),
        .pfd_en       (pfd_en),
        .pump_en      (pump_en),
        .preset       (preset),
        .window_en    (window_en),
        .state        (state),
        .band_failed  (band_failed),
        .trim_failed  (trim_failed),
        .lost_toggle  (lost_toggle),
        .drift_toggle (drift_toggle)
    );

    assign ref_status = {count, trim, band, state, drift_toggle, lost_toggle,
                         trim_failed, band_failed, lock};

    // -------------------------------------------------------------------------
    // Divider domain
    // -------------------------------------------------------------------------

    logic        div_dither, div_frac;
    logic [19:0] div_nfrac;
    logic [4:0]  div_nint;

    assign {div_dither, div_frac, div_nfrac, div_nint} = div_word;

    grifo_mash mash (
        .clk_div (clk_div),
        .rst_n   (div_rst_n),
        .nint    (div_nint),
        .nfrac   (div_nfrac),
        .frac_en (div_frac),
        .dither  (div_dither),
        .div_n   (div_n)
    );

endmodule
