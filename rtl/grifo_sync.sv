// =============================================================================
// grifo_sync.sv   Clock domain crossings, resets and reference detector
// =============================================================================

`timescale 1ns / 1ps

module grifo_sync #(
    parameter int                       CONTROL_WIDTH = 8,
    parameter logic [CONTROL_WIDTH-1:0] CONTROL_RESET = '0,
    parameter int                       DIVIDER_WIDTH = 8,
    parameter logic [DIVIDER_WIDTH-1:0] DIVIDER_RESET = '0,
    parameter int                       STATUS_WIDTH  = 8
) (
    // PCLK domain
    input  logic                     PCLK,
    input  logic                     PRESETn,
    input  logic                     enable,
    input  logic [CONTROL_WIDTH-1:0] control_word,
    output logic                     control_taken,
    input  logic [DIVIDER_WIDTH-1:0] divider_word,
    output logic [STATUS_WIDTH-1:0]  status_word,
    output logic                     ref_ok,

    // ref_clk domain
    input  logic                     ref_clk,
    output logic                     ref_rst_n,
    output logic [CONTROL_WIDTH-1:0] ref_control_word,
    input  logic [STATUS_WIDTH-1:0]  ref_status_word,
    input  logic                     late,
    input  logic                     early,
    input  logic                     vc_low,
    input  logic                     vc_high,
    output logic                     ref_late,
    output logic                     ref_early,
    output logic                     ref_vc_low,
    output logic                     ref_vc_high,
    output logic                     ref_ref_ok,

    // clk_div domain
    input  logic                     clk_div,
    output logic                     div_rst_n,
    output logic [DIVIDER_WIDTH-1:0] div_word
);

    // -------------------------------------------------------------------------
    // Domain resets
    // -------------------------------------------------------------------------

    // ENABLE low resets the reference and divider domains at once, and each
    // leaves reset only after two edges of its own clock.
    logic domain_rst_n;

    assign domain_rst_n = PRESETn & enable;

    grifo_reset_sync ref_reset (
        .clk         (ref_clk),
        .async_rst_n (domain_rst_n),
        .rst_n       (ref_rst_n)
    );

    grifo_reset_sync div_reset (
        .clk         (clk_div),
        .async_rst_n (domain_rst_n),
        .rst_n       (div_rst_n)
    );

    // -------------------------------------------------------------------------
    // Word crossings
    // -------------------------------------------------------------------------

    grifo_handshake #(
        .WIDTH      (CONTROL_WIDTH),
        .RESET_WORD (CONTROL_RESET)
    ) control_crossing (
        .source_clk   (PCLK),
        .source_rst_n (PRESETn),
        .source_word  (control_word),
        .source_taken (control_taken),
        .target_clk   (ref_clk),
        .target_rst_n (ref_rst_n),
        .target_clear (1'b0),
        .target_word  (ref_control_word)
    );

    grifo_handshake #(
        .WIDTH      (DIVIDER_WIDTH),
        .RESET_WORD (DIVIDER_RESET)
    ) divider_crossing (
        .source_clk   (PCLK),
        .source_rst_n (PRESETn),
        .source_word  (divider_word),
        .source_taken (),
        .target_clk   (clk_div),
        .target_rst_n (div_rst_n),
        .target_clear (1'b0),
        .target_word  (div_word)
    );

    // The reference domain stops with ENABLE, so the PCLK copy of its status
    // is cleared here rather than left at its last value.
    grifo_handshake #(
        .WIDTH      (STATUS_WIDTH),
        .RESET_WORD ('0)
    ) status_crossing (
        .source_clk   (ref_clk),
        .source_rst_n (ref_rst_n),
        .source_word  (ref_status_word),
        .source_taken (),
        .target_clk   (PCLK),
        .target_rst_n (PRESETn),
        .target_clear (!enable),
        .target_word  (status_word)
    );

    // -------------------------------------------------------------------------
    // Flags into the reference domain
    // -------------------------------------------------------------------------

    logic [1:0] late_sync, early_sync, low_sync, high_sync, ok_sync;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            late_sync  <= 2'b00;
            early_sync <= 2'b00;
            low_sync   <= 2'b00;
            high_sync  <= 2'b00;
            ok_sync    <= 2'b00;
        end else begin
            late_sync  <= {late_sync[0], late};
            early_sync <= {early_sync[0], early};
            low_sync   <= {low_sync[0], vc_low};
            high_sync  <= {high_sync[0], vc_high};
            ok_sync    <= {ok_sync[0], ref_ok};
        end
    end

    assign ref_late    = late_sync[1];
    assign ref_early   = early_sync[1];
    assign ref_vc_low  = low_sync[1];
    assign ref_vc_high = high_sync[1];
    assign ref_ref_ok  = ok_sync[1];

    // -------------------------------------------------------------------------
    // Reference activity
    // -------------------------------------------------------------------------

    // ref_clk divided by eight changes every 80 ns, so every PCLK from 13 to
    // 380 MHz sees each of its edges within the time-out. REF_OK rises on
    // the fourth of its edges and falls after 31 PCLK cycles without one.
    // It is held low while ENABLE is low, because the reference buffer is
    // off then, so a quick disable and enable never shows as a lost
    // reference.
    localparam int IDLE_LIMIT = 31;

    logic [2:0] ref_divider;
    logic [2:0] activity_sync;
    logic [4:0] idle_cycles;
    logic [1:0] edges_seen;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            ref_divider <= 3'd0;
        else
            ref_divider <= ref_divider + 3'd1;
    end

    always_ff @(posedge PCLK or negedge PRESETn) begin
        if (!PRESETn) begin
            activity_sync <= 3'b000;
            idle_cycles   <= 5'd0;
            edges_seen    <= 2'd0;
            ref_ok        <= 1'b0;
        end else begin
            activity_sync <= {activity_sync[1:0], ref_divider[2]};
            if (!enable) begin
                idle_cycles <= 5'd0;
                edges_seen  <= 2'd0;
                ref_ok      <= 1'b0;
            end else if (activity_sync[2] != activity_sync[1]) begin
                idle_cycles <= 5'd0;
                if (edges_seen != 2'd3)
                    edges_seen <= edges_seen + 2'd1;
                else
                    ref_ok <= 1'b1;
            end else if (idle_cycles != 5'(IDLE_LIMIT)) begin
                idle_cycles <= idle_cycles + 5'd1;
            end else begin
                edges_seen <= 2'd0;
                ref_ok     <= 1'b0;
            end
        end
    end

endmodule
