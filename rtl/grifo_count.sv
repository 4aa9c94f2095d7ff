// =============================================================================
// grifo_count.sv   Divider edge counter over reference windows
// =============================================================================

`timescale 1ns / 1ps

module grifo_count #(
    parameter int WIDTH = 11
) (
    input  logic             clk_div,
    input  logic             div_rst_n,
    input  logic             ref_clk,
    input  logic             ref_rst_n,
    input  logic             start,
    input  logic             long_window,
    output logic             done,
    output logic [WIDTH-1:0] count
);

    // -------------------------------------------------------------------------
    // Gray counter on clk_div
    // -------------------------------------------------------------------------

    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] binary_next;
    logic [WIDTH-1:0] gray;

    assign binary_next = binary + WIDTH'(1);

    always_ff @(posedge clk_div or negedge div_rst_n) begin
        if (!div_rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary_next;
            gray   <= binary_next ^ (binary_next >> 1);
        end
    end

    // -------------------------------------------------------------------------
    // Sampling on ref_clk
    // -------------------------------------------------------------------------

    // Only one bit of the Gray word moves at a time, so a sample caught
    // mid-change is still one of two neighbouring counts.
    logic [WIDTH-1:0] gray_meta;
    logic [WIDTH-1:0] gray_sync;
    logic [WIDTH-1:0] sampled;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= gray;
            gray_sync <= gray_meta;
        end
    end

    always_comb begin
        sampled[WIDTH-1] = gray_sync[WIDTH-1];
        for (int bit_index = WIDTH - 2; bit_index >= 0; bit_index--)
            sampled[bit_index] = sampled[bit_index + 1] ^ gray_sync[bit_index];
    end

    // -------------------------------------------------------------------------
    // Window
    // -------------------------------------------------------------------------

    logic [WIDTH-1:0] first;
    logic [7:0]       remaining;
    logic             busy;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            first     <= '0;
            remaining <= 8'd0;
            busy      <= 1'b0;
            done      <= 1'b0;
            count     <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                first     <= sampled;
                remaining <= long_window ? 8'd255 : 8'd63;
                busy      <= 1'b1;
            end else if (busy) begin
                if (remaining == 8'd0) begin
                    count <= sampled - first;
                    done  <= 1'b1;
                    busy  <= 1'b0;
                end else begin
                    remaining <= remaining - 8'd1;
                end
            end
        end
    end

endmodule
