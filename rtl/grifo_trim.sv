// =============================================================================
// grifo_trim.sv   Fine pump trim from forced-leg counts
// =============================================================================

`timescale 1ns / 1ps

module grifo_trim #(
    parameter int COUNT_WIDTH  = 11,
    parameter int TARGET_WIDTH = 8
) (
    input  logic                    ref_clk,
    input  logic                    ref_rst_n,
    input  logic                    start,
    input  logic                    load,
    input  logic [4:0]              load_code,
    input  logic [TARGET_WIDTH-1:0] target,
    output logic                    count_start,
    input  logic                    count_done,
    input  logic [COUNT_WIDTH-1:0]  count,
    output logic [4:0]              trim,
    output logic                    cal_up,
    output logic                    cal_dn,
    output logic                    done,
    output logic                    fail
);

    localparam logic [4:0] FORCED_CODE  = 5'd4;
    localparam logic [4:0] NOMINAL_CODE = 5'd16;
    localparam logic [3:0] SETTLE       = 4'd8;

    localparam logic [2:0] IDLE      = 3'd0;
    localparam logic [2:0] UP_SETTLE = 3'd1;
    localparam logic [2:0] UP_COUNT  = 3'd2;
    localparam logic [2:0] DN_SETTLE = 3'd3;
    localparam logic [2:0] DN_COUNT  = 3'd4;
    localparam logic [2:0] DIVIDE    = 3'd5;
    localparam logic [2:0] FINISH    = 3'd6;

    // code = round(16 * target / difference) = floor((32 * target + difference) / (2 * difference))
    localparam int NUMERATOR_WIDTH = TARGET_WIDTH + COUNT_WIDTH;

    logic [2:0]                  phase;
    logic [3:0]                  settle_left;
    logic [COUNT_WIDTH-1:0]      count_up;
    logic signed [COUNT_WIDTH:0] difference;
    logic [NUMERATOR_WIDTH-1:0]  numerator;
    logic [COUNT_WIDTH:0]        divisor;
    logic [COUNT_WIDTH:0]        remainder;
    logic [COUNT_WIDTH+1:0]      shifted;
    logic [4:0]                  low_bits;
    logic [4:0]                  quotient;
    logic [2:0]                  steps_left;

    assign difference = $signed({1'b0, count_up}) - $signed({1'b0, count});
    assign numerator  = (NUMERATOR_WIDTH'(target) << 5) + NUMERATOR_WIDTH'(difference[COUNT_WIDTH-1:0]);
    assign shifted    = {remainder, low_bits[4]};

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            phase        <= IDLE;
            settle_left  <= 4'd0;
            count_up     <= '0;
            divisor      <= '0;
            remainder    <= '0;
            low_bits     <= 5'd0;
            quotient     <= 5'd0;
            steps_left   <= 3'd0;
            count_start  <= 1'b0;
            trim         <= NOMINAL_CODE;
            cal_up       <= 1'b0;
            cal_dn       <= 1'b0;
            done         <= 1'b0;
            fail         <= 1'b0;
        end else begin
            count_start <= 1'b0;
            done        <= 1'b0;

            if (load) begin
                phase  <= IDLE;
                trim   <= load_code;
                cal_up <= 1'b0;
                cal_dn <= 1'b0;
                fail   <= 1'b0;
            end else if (start) begin
                phase       <= UP_SETTLE;
                settle_left <= SETTLE;
                trim        <= FORCED_CODE;
                cal_up      <= 1'b1;
                cal_dn      <= 1'b0;
                fail        <= 1'b0;
            end else begin
                case (phase)
                    // four legs forced up
                    UP_SETTLE: if (settle_left == 4'd0) begin
                        phase       <= UP_COUNT;
                        count_start <= 1'b1;
                    end else begin
                        settle_left <= settle_left - 4'd1;
                    end

                    UP_COUNT: if (count_done) begin
                        count_up    <= count;
                        cal_up      <= 1'b0;
                        cal_dn      <= 1'b1;
                        phase       <= DN_SETTLE;
                        settle_left <= SETTLE;
                    end

                    // four legs forced down
                    DN_SETTLE: if (settle_left == 4'd0) begin
                        phase       <= DN_COUNT;
                        count_start <= 1'b1;
                    end else begin
                        settle_left <= settle_left - 4'd1;
                    end

                    // a code of 32 or more is out of range
                    DN_COUNT: if (count_done) begin
                        cal_dn    <= 1'b0;
                        divisor   <= {difference[COUNT_WIDTH-1:0], 1'b0};
                        remainder <= (COUNT_WIDTH+1)'(numerator >> 5);
                        low_bits  <= numerator[4:0];
                        if (difference <= 0 || (numerator >> 5) >= NUMERATOR_WIDTH'({difference[COUNT_WIDTH-1:0], 1'b0})) begin
                            trim  <= 5'd31;
                            fail  <= 1'b1;
                            done  <= 1'b1;
                            phase <= IDLE;
                        end else begin
                            quotient   <= 5'd0;
                            steps_left <= 3'd4;
                            phase      <= DIVIDE;
                        end
                    end

                    // restoring division, one quotient bit a cycle
                    DIVIDE: begin
                        if (shifted >= (COUNT_WIDTH+2)'(divisor)) begin
                            remainder <= (COUNT_WIDTH+1)'(shifted - (COUNT_WIDTH+2)'(divisor));
                            quotient  <= {quotient[3:0], 1'b1};
                        end else begin
                            remainder <= (COUNT_WIDTH+1)'(shifted);
                            quotient  <= {quotient[3:0], 1'b0};
                        end
                        low_bits <= {low_bits[3:0], 1'b0};
                        if (steps_left == 3'd0)
                            phase <= FINISH;
                        else
                            steps_left <= steps_left - 3'd1;
                    end

                    // code 0 would leave the fine path without a leg
                    FINISH: begin
                        if (quotient == 5'd0) begin
                            trim <= 5'd1;
                            fail <= 1'b1;
                        end else begin
                            trim <= quotient;
                        end
                        done  <= 1'b1;
                        phase <= IDLE;
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
