// =============================================================================
// grifo_handshake.sv   Whole-word crossing by toggle handshake
// =============================================================================

`timescale 1ns / 1ps

module grifo_handshake #(
    parameter int               WIDTH      = 8,
    parameter logic [WIDTH-1:0] RESET_WORD = '0
) (
    input  logic             source_clk,
    input  logic             source_rst_n,
    input  logic [WIDTH-1:0] source_word,
    output logic             source_taken,
    input  logic             target_clk,
    input  logic             target_rst_n,
    input  logic             target_clear,
    output logic [WIDTH-1:0] target_word
);

    // The source samples its word whenever the last one has been taken and
    // flips request. The held copy stays still until the target has answered,
    // so the target never loads a word that is changing. Either side may be
    // reset on its own, and the exchange restarts by itself afterwards.
    logic [WIDTH-1:0] held;
    logic             request;
    logic             acknowledge;
    logic [1:0]       request_sync;
    logic [1:0]       acknowledge_sync;

    // -------------------------------------------------------------------------
    // Source side
    // -------------------------------------------------------------------------

    assign source_taken = request == acknowledge_sync[1];

    always_ff @(posedge source_clk or negedge source_rst_n) begin
        if (!source_rst_n) begin
            held             <= RESET_WORD;
            request          <= 1'b0;
            acknowledge_sync <= 2'b00;
        end else begin
            acknowledge_sync <= {acknowledge_sync[0], acknowledge};
            if (source_taken) begin
                held    <= source_word;
                request <= ~request;
            end
        end
    end

    // -------------------------------------------------------------------------
    // Target side
    // -------------------------------------------------------------------------

    always_ff @(posedge target_clk or negedge target_rst_n) begin
        if (!target_rst_n) begin
            target_word  <= RESET_WORD;
            acknowledge  <= 1'b0;
            request_sync <= 2'b00;
        end else begin
            request_sync <= {request_sync[0], request};
            if (request_sync[1] != acknowledge)
                acknowledge <= request_sync[1];
            if (target_clear)
                target_word <= RESET_WORD;
            else if (request_sync[1] != acknowledge)
                target_word <= held;
        end
    end

endmodule
