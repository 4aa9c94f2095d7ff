// =============================================================================
// grifo_mash.sv   MASH 1-1-1 modulator for the divider ratio
// =============================================================================

`timescale 1ns / 1ps

module grifo_mash (
    input  logic        clk_div,
    input  logic        rst_n,
    input  logic [4:0]  nint,
    input  logic [19:0] nfrac,
    input  logic        frac_en,
    input  logic        dither,
    output logic [4:0]  div_n
);

    localparam int          WIDTH     = 20;
    localparam logic [14:0] LFSR_SEED = 15'h2B5D;

    // -------------------------------------------------------------------------
    // Dither source
    // -------------------------------------------------------------------------

    logic [14:0] lfsr;
    logic        dither_bit;

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n)
            lfsr <= LFSR_SEED;
        else if (frac_en && dither)
            lfsr <= {lfsr[13:0], lfsr[14] ^ lfsr[13]};
    end

    assign dither_bit = dither & lfsr[14];

    // -------------------------------------------------------------------------
    // Accumulators
    // -------------------------------------------------------------------------

    // Each stage adds the previous stage's registered sum, so there is one
    // 20-bit adder between registers. The carry delays below undo the skew.
    logic [WIDTH-1:0] sum1, sum2, sum3;
    logic [WIDTH:0]   next1, next2, next3;
    logic             carry1, carry2, carry3;

    assign next1 = {1'b0, sum1} + {1'b0, nfrac} + {{WIDTH{1'b0}}, dither_bit};
    assign next2 = {1'b0, sum2} + {1'b0, sum1};
    assign next3 = {1'b0, sum3} + {1'b0, sum2};

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            sum1   <= '0;
            sum2   <= '0;
            sum3   <= '0;
            carry1 <= 1'b0;
            carry2 <= 1'b0;
            carry3 <= 1'b0;
        end else if (!frac_en) begin
            sum1   <= '0;
            sum2   <= '0;
            sum3   <= '0;
            carry1 <= 1'b0;
            carry2 <= 1'b0;
            carry3 <= 1'b0;
        end else begin
            sum1   <= next1[WIDTH-1:0];
            sum2   <= next2[WIDTH-1:0];
            sum3   <= next3[WIDTH-1:0];
            carry1 <= next1[WIDTH];
            carry2 <= next2[WIDTH];
            carry3 <= next3[WIDTH];
        end
    end

    // -------------------------------------------------------------------------
    // Noise cancellation
    // -------------------------------------------------------------------------

    logic [1:0] delay1;
    logic [1:0] delay2;
    logic [1:0] delay3;

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
        end else if (!frac_en) begin
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
        end else begin
            delay1 <= {delay1[0], carry1};
            delay2 <= {delay2[0], carry2};
            delay3 <= {delay3[0], carry3};
        end
    end

    logic signed [3:0] offset;

    assign offset = $signed({3'b000, delay1[1]})
                  + $signed({3'b000, delay2[0]}) - $signed({3'b000, delay2[1]})
                  + $signed({3'b000, carry3})
                  - $signed({2'b00, delay3[0], 1'b0})
                  + $signed({3'b000, delay3[1]});

    // -------------------------------------------------------------------------
    // Divider ratio
    // -------------------------------------------------------------------------

    // The register resets to a constant and a mux passes nint until the first
    // clock edge after reset. A reset value taken from nint itself would need
    // an async-load flop, which the standard cells do not have.
    logic [4:0] ratio;
    logic       running;

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            ratio   <= '0;
            running <= 1'b0;
        end else begin
            ratio   <= frac_en ? nint + 5'(offset) : nint;
            running <= 1'b1;
        end
    end

    assign div_n = running ? ratio : nint;

endmodule
