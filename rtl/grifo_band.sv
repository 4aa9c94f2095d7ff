// =============================================================================
// grifo_band.sv   Band search by counting the divider
// =============================================================================

`timescale 1ns / 1ps

module grifo_band #(
    parameter int COUNT_WIDTH = 11
) (
    input  logic                   ref_clk,
    input  logic                   ref_rst_n,
    input  logic                   start,
    input  logic                   load,
    input  logic [3:0]             load_band,
    output logic                   count_start,
    input  logic                   count_done,
    input  logic [COUNT_WIDTH-1:0] count,
    output logic [3:0]             band,
    output logic                   done,
    output logic                   fail
);

    // A 64-cycle window counts 64 divider edges when the ring sits exactly on
    // the target. The chosen band must come within an eighth of it at preset
    // vcoarse, which the coarse range reaches with margin.
    localparam logic [COUNT_WIDTH-1:0] TARGET    = COUNT_WIDTH'(64);
    localparam logic [COUNT_WIDTH-1:0] TOLERANCE = COUNT_WIDTH'(8);
    localparam logic [2:0]             GAP       = 3'd4;

    localparam logic [2:0] IDLE      = 3'd0;
    localparam logic [2:0] DISCARD   = 3'd1;
    localparam logic [2:0] SETTLE    = 3'd2;
    localparam logic [2:0] MEASURE   = 3'd3;
    localparam logic [2:0] NEIGHBOUR = 3'd4;
    localparam logic [2:0] CHOOSE    = 3'd5;

    logic [2:0]             phase;
    logic [2:0]             gap_left;
    logic [1:0]             bit_index;
    logic                   searching;
    logic [3:0]             code;
    logic [COUNT_WIDTH-1:0] count_kept;
    logic [COUNT_WIDTH-1:0] count_next;
    logic [COUNT_WIDTH-1:0] distance_kept;
    logic [COUNT_WIDTH-1:0] distance_next;
    logic                   keep;
    logic [3:0]             trial_bit;

    // Each band bit adds capacitor to the ring, so band 0 is the fastest and
    // a bit is kept while the ring with it set still reaches the target.
    assign keep      = count >= TARGET;
    assign trial_bit = 4'b0001 << bit_index;

    function automatic logic [COUNT_WIDTH-1:0] distance(input logic [COUNT_WIDTH-1:0] value);
        return value > TARGET ? value - TARGET : TARGET - value;
    endfunction

    assign distance_kept = distance(count_kept);
    assign distance_next = distance(count_next);

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            phase       <= IDLE;
            gap_left    <= 3'd0;
            bit_index   <= 2'd3;
            searching   <= 1'b0;
            code        <= 4'd0;
            count_kept  <= '0;
            count_next  <= '0;
            count_start <= 1'b0;
            band        <= 4'd0;
            done        <= 1'b0;
            fail        <= 1'b0;
        end else begin
            count_start <= 1'b0;
            done        <= 1'b0;

            if (load) begin
                phase <= IDLE;
                band  <= load_band;
                fail  <= 1'b0;
            end else if (start) begin
                // first window after the divider powers up is thrown away
                phase       <= DISCARD;
                bit_index   <= 2'd3;
                searching   <= 1'b1;
                code        <= 4'd0;
                band        <= 4'b1000;
                fail        <= 1'b0;
                count_start <= 1'b1;
            end else begin
                case (phase)
                    DISCARD: if (count_done) begin
                        phase    <= SETTLE;
                        gap_left <= GAP;
                    end

                    SETTLE: if (gap_left == 3'd0) begin
                        phase       <= MEASURE;
                        count_start <= 1'b1;
                    end else begin
                        gap_left <= gap_left - 3'd1;
                    end

                    // binary search: keep a bit while the ring is fast enough
                    MEASURE: if (count_done && searching) begin
                        if (keep) begin
                            code       <= code | trial_bit;
                            count_kept <= count;
                        end else begin
                            count_next <= count;
                        end
                        if (bit_index != 2'd0) begin
                            bit_index <= bit_index - 2'd1;
                            band      <= (keep ? code | trial_bit : code) | (trial_bit >> 1);
                            phase     <= SETTLE;
                            gap_left  <= GAP;
                        end else begin
                            searching <= 1'b0;
                            phase     <= NEIGHBOUR;
                        end
                    end else if (count_done) begin
                        // the other neighbour
                        if (band == code)
                            count_kept <= count;
                        else
                            count_next <= count;
                        phase <= CHOOSE;
                    end

                    // last trial was code (kept) or code + 1 (not kept)
                    NEIGHBOUR: begin
                        if (band == code && code == 4'd15) begin
                            phase <= CHOOSE;
                        end else begin
                            band     <= band == code ? code + 4'd1 : code;
                            phase    <= SETTLE;
                            gap_left <= GAP;
                        end
                    end

                    CHOOSE: begin
                        if (code == 4'd15 && band == code) begin
                            band <= code;
                            fail <= distance_kept > TOLERANCE;
                        end else if (distance_next < distance_kept) begin
                            band <= code + 4'd1;
                            fail <= distance_next > TOLERANCE;
                        end else begin
                            band <= code;
                            fail <= distance_kept > TOLERANCE;
                        end
                        phase <= IDLE;
                        done  <= 1'b1;
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
