// =============================================================================
// mash_tb.sv   Self-checking testbench of grifo_mash
// =============================================================================

`timescale 1ns / 1ps

module mash_tb;

    localparam longint MODULUS = 64'd1 << 20;
    localparam int     CYCLES  = 1 << 16;
    localparam int     LATENCY = 3;

    logic        clk_div = 1'b0;
    logic        rst_n;
    logic [4:0]  nint    = 5'd14;
    logic [19:0] nfrac   = '0;
    logic        frac_en = 1'b0;
    logic        dither  = 1'b0;
    logic [4:0]  div_n;

    int passed = 0;
    int failed = 0;
    int dump   = 0;

    grifo_mash dut (
        .clk_div (clk_div),
        .rst_n   (rst_n),
        .nint    (nint),
        .nfrac   (nfrac),
        .frac_en (frac_en),
        .dither  (dither),
        .div_n   (div_n)
    );

    always #5 clk_div = ~clk_div;

    // -------------------------------------------------------------------------
    // Bookkeeping
    // -------------------------------------------------------------------------

    task automatic record(input string name, input bit ok, input string detail);
        if (ok) begin
            passed++;
            $display("PASS %-28s %s", name, detail);
        end else begin
            failed++;
            $display("FAIL %-28s %s", name, detail);
        end
    endtask

    // Inputs change on the falling edge and outputs are sampled just before
    // the rising edge, so every check sees settled values.
    task automatic start(input logic [4:0] ratio, input logic [19:0] fraction,
                         input logic enable, input logic use_dither);
        @(negedge clk_div);
        rst_n   = 1'b0;
        nint    = ratio;
        nfrac   = fraction;
        frac_en = enable;
        dither  = use_dither;
        repeat (2) @(negedge clk_div);
        rst_n = 1'b1;
    endtask

    task automatic sample(output int offset, output bit unknown);
        @(posedge clk_div);
        #4;
        unknown = $isunknown(div_n);
        offset  = int'(div_n) - int'(nint);
        @(negedge clk_div);
    endtask

    // -------------------------------------------------------------------------
    // Fractional run
    // -------------------------------------------------------------------------

    // The third running sum of (2^20 * offset - nfrac) equals minus the third
    // accumulator, so it must stay in (-2^20, 0] on every cycle. This holds
    // only with the dither off.
    task automatic fractional(input string name, input logic [4:0] ratio,
                              input logic [19:0] fraction, input logic use_dither);
        int      offset, lowest, highest, unknowns, outside, shaping_errors;
        bit      unknown;
        longint  total, error_scaled, tolerance_scaled;
        longint  sum1, sum2, sum3;
        real     mean, target;
        integer  file;

        start(ratio, fraction, 1'b1, use_dither);
        if (dump) file = $fopen({name, ".txt"}, "w");

        total = 0;
        lowest = 99;
        highest = -99;
        unknowns = 0;
        outside = 0;
        shaping_errors = 0;
        sum1 = 0;
        sum2 = 0;
        sum3 = 0;

        for (int cycle = 1; cycle <= CYCLES; cycle++) begin
            sample(offset, unknown);
            if (unknown) begin
                unknowns++;
                continue;
            end
            if (dump) $fdisplay(file, "%0d", offset);
            total += offset;
            if (offset < lowest)  lowest  = offset;
            if (offset > highest) highest = offset;
            if (offset < -3 || offset > 4 || int'(div_n) < 7 || int'(div_n) > 24)
                outside++;

            sum1 += longint'(offset) * MODULUS - (cycle > LATENCY ? longint'(fraction) : 0);
            sum2 += sum1;
            sum3 += sum2;
            if (sum3 > 0 || sum3 <= -MODULUS) shaping_errors++;
        end
        if (dump) $fclose(file);

        // The error of the mean is bounded by the latency and the second
        // difference of the last accumulator, 5 counts in 2^16 cycles.
        error_scaled     = total * MODULUS - longint'(fraction) * CYCLES;
        tolerance_scaled = 8 * MODULUS;
        if (error_scaled < 0) error_scaled = -error_scaled;
        mean   = real'(total) / CYCLES;
        target = real'(fraction) / MODULUS;

        record({name, " known"}, unknowns == 0, $sformatf("%0d unknown samples", unknowns));
        record({name, " range"}, outside == 0,
               $sformatf("offset %0d..%0d, %0d outside -3..4", lowest, highest, outside));
        record({name, " mean"}, unknowns == 0 && error_scaled <= tolerance_scaled,
               $sformatf("mean %.9f target %.9f tolerance %.3g", mean, target, 8.0 / CYCLES));
        if (!use_dither)
            record({name, " shaping"}, unknowns == 0 && shaping_errors == 0,
                   $sformatf("%0d cycles with the third sum outside (-2^20, 0]", shaping_errors));
    endtask

    // -------------------------------------------------------------------------
    // Integer mode
    // -------------------------------------------------------------------------

    task automatic integer_mode(input string name, input logic [4:0] ratio);
        int offset, wrong;
        bit unknown;

        start(ratio, 20'd314573, 1'b0, 1'b1);
        wrong = 0;
        for (int cycle = 0; cycle < 4096; cycle++) begin
            sample(offset, unknown);
            if (unknown || div_n !== ratio) wrong++;
        end
        record(name, wrong == 0, $sformatf("%0d of 4096 cycles differ from nint %0d", wrong, ratio));
    endtask

    // -------------------------------------------------------------------------
    // Reset
    // -------------------------------------------------------------------------

    task automatic reset_checks();
        int  offset, unknowns, wrong;
        bit  unknown;

        // Power-up with reset asserted before the first clock edge
        #0.5;
        rst_n = 1'b0;
        #0.5;
        record("reset at power-up", div_n === 5'd14, $sformatf("div_n %b", div_n));

        @(negedge clk_div);
        nint = 5'd17;
        #1;
        record("reset follows nint", div_n === 5'd17, $sformatf("div_n %b", div_n));

        // Release into fractional mode
        nfrac   = 20'd314573;
        frac_en = 1'b1;
        dither  = 1'b1;
        @(negedge clk_div);
        rst_n = 1'b1;
        unknowns = 0;
        for (int cycle = 0; cycle < 1024; cycle++) begin
            sample(offset, unknown);
            if (unknown) unknowns++;
        end
        record("reset release known", unknowns == 0, $sformatf("%0d unknown samples in 1024", unknowns));

        // Asynchronous assertion between clock edges
        @(posedge clk_div);
        #2;
        nint  = 5'd12;
        rst_n = 1'b0;
        #1;
        record("reset asynchronous", div_n === 5'd12, $sformatf("div_n %b", div_n));

        wrong = 0;
        repeat (8) begin
            @(posedge clk_div);
            #1;
            if (div_n !== 5'd12) wrong++;
        end
        record("reset held", wrong == 0, $sformatf("%0d of 8 cycles differ from nint", wrong));

        // Fractional mode dropped while running
        @(negedge clk_div);
        rst_n = 1'b1;
        repeat (100) @(negedge clk_div);
        frac_en = 1'b0;
        @(posedge clk_div);
        #1;
        wrong = 0;
        repeat (64) begin
            if (div_n !== 5'd12) wrong++;
            @(posedge clk_div);
            #1;
        end
        record("frac_en cleared at run", wrong == 0, $sformatf("%0d of 64 cycles differ from nint", wrong));
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    initial begin
        if ($test$plusargs("dump")) dump = 1;

        reset_checks();

        integer_mode("integer nint 20", 5'd20);
        integer_mode("integer nint 10", 5'd10);

        fractional("frac_zero",      5'd14, 20'd0,       1'b0);
        fractional("frac_0p3",       5'd14, 20'd314573,  1'b0);
        fractional("frac_one",       5'd14, 20'd1,       1'b0);
        fractional("frac_full",      5'd14, 20'hFFFFF,   1'b0);
        fractional("frac_low_nint",  5'd10, 20'hFFFFF,   1'b0);
        fractional("frac_high_nint", 5'd20, 20'd524288,  1'b0);
        fractional("frac_0p3_dither", 5'd14, 20'd314573, 1'b1);
        fractional("frac_zero_dither", 5'd14, 20'd0,     1'b1);

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
