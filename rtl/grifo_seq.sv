// =============================================================================
// grifo_seq.sv   Lock sequencer on the reference clock
// =============================================================================

`timescale 1ns / 1ps

module grifo_seq (
    input  logic       ref_clk,
    input  logic       ref_rst_n,

    // control word
    input  logic       start,
    input  logic       relock,
    input  logic       window_mode,
    input  logic       auto_relock,
    input  logic       override,

    // flags
    input  logic       ref_ok,
    input  logic       vc_low,
    input  logic       vc_high,

    // band search, trim and lock detector
    output logic       band_start,
    output logic       band_load,
    input  logic       band_done,
    input  logic       band_fail,
    output logic       trim_start,
    output logic       trim_load,
    input  logic       trim_done,
    input  logic       trim_fail,
    output logic       lock_enable,
    input  logic       lock,
    input  logic       lost,

    // analog controls
    output logic       ana_en,
    output logic       pfd_en,
    output logic       pump_en,
    output logic       preset,
    output logic       window_en,

    // status
    output logic [3:0] state,
    output logic       band_failed,
    output logic       trim_failed,
    output logic       lost_toggle,
    output logic       drift_toggle
);

    localparam logic [3:0] OFF     = 4'd0;
    localparam logic [3:0] BAND    = 4'd1;
    localparam logic [3:0] CLOSE   = 4'd2;
    localparam logic [3:0] TRIM    = 4'd3;
    localparam logic [3:0] RECLOSE = 4'd4;
    localparam logic [3:0] LOCKED  = 4'd5;
    localparam logic [3:0] FAIL    = 4'd6;

    // CLOSE lasts 3.2 us, about two coarse handoff time constants at typical
    localparam logic [7:0] CLOSE_CYCLES  = 8'd160;
    localparam logic [7:0] PRESET_CYCLES = 8'd64;

    logic [3:0] next_state;
    logic [7:0] wait_left;
    logic       relock_seen;
    logic       relock_event;
    logic       drift;
    logic       drift_reported;
    logic       lost_event;
    logic       wait_over;

    assign relock_event = relock != relock_seen;
    assign drift        = vc_low | vc_high;
    assign lost_event   = state == LOCKED && (lost || !ref_ok);
    assign wait_over    = wait_left == 8'd0;

    // -------------------------------------------------------------------------
    // Next state
    // -------------------------------------------------------------------------

    always_comb begin
        next_state = state;
        if (!start)
            next_state = OFF;
        else if (state == OFF)
            next_state = BAND;
        else if (relock_event)
            next_state = BAND;
        else begin
            case (state)
                BAND:    if (override ? wait_over : band_done)
                             next_state = !override && band_fail ? FAIL : CLOSE;
                CLOSE:   if (wait_over)
                             next_state = override ? RECLOSE : TRIM;
                TRIM:    if (trim_done)
                             next_state = trim_fail ? FAIL : RECLOSE;
                RECLOSE: if (lock)
                             next_state = LOCKED;
                LOCKED:  if (lost_event || (drift && auto_relock))
                             next_state = auto_relock ? BAND : RECLOSE;
                FAIL:    ;
                default: next_state = OFF;
            endcase
        end
    end

    // -------------------------------------------------------------------------
    // State and controls
    // -------------------------------------------------------------------------

    logic entering;
    logic loop_closed;

    assign entering    = next_state != state || (relock_event && state == BAND);
    assign loop_closed = next_state == CLOSE || next_state == RECLOSE
                      || next_state == LOCKED || next_state == FAIL;

    assign band_start = entering && next_state == BAND && !override;
    assign band_load  = entering && next_state == BAND && override;
    assign trim_start = entering && next_state == TRIM;
    assign trim_load  = entering && (next_state == BAND || (next_state == RECLOSE && override));

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            state          <= OFF;
            wait_left      <= 8'd0;
            relock_seen    <= 1'b0;
            drift_reported <= 1'b0;
            band_failed    <= 1'b0;
            trim_failed    <= 1'b0;
            lost_toggle    <= 1'b0;
            drift_toggle   <= 1'b0;
            ana_en         <= 1'b0;
            pfd_en         <= 1'b0;
            pump_en        <= 1'b0;
            preset         <= 1'b0;
            window_en      <= 1'b0;
            lock_enable    <= 1'b0;
        end else begin
            state       <= next_state;
            relock_seen <= relock;

            if (entering && next_state == BAND)
                wait_left <= PRESET_CYCLES;
            else if (entering && next_state == CLOSE)
                wait_left <= CLOSE_CYCLES;
            else if (!wait_over)
                wait_left <= wait_left - 8'd1;

            // outcome flags of the last calibration
            if (entering && next_state == BAND) begin
                band_failed <= 1'b0;
                trim_failed <= 1'b0;
            end
            if (state == BAND && band_done && band_fail && !override)
                band_failed <= 1'b1;
            if (state == TRIM && trim_done && trim_fail)
                trim_failed <= 1'b1;

            // events reported once each
            if (lost_event)
                lost_toggle <= ~lost_toggle;
            if (state != LOCKED)
                drift_reported <= 1'b0;
            else if (drift && !drift_reported) begin
                drift_toggle   <= ~drift_toggle;
                drift_reported <= 1'b1;
            end

            ana_en      <= next_state != OFF;
            pfd_en      <= loop_closed;
            pump_en     <= loop_closed;
            preset      <= next_state == BAND;
            window_en   <= window_mode && next_state != OFF;
            lock_enable <= next_state == RECLOSE || next_state == LOCKED;
        end
    end

endmodule
