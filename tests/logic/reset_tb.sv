// =============================================================================
// reset_tb.sv   Unknown outputs of grifo_ctrl through reset
// =============================================================================

`timescale 1ns / 1ps

module reset_tb;

    logic        PCLK    = 1'b0;
    logic        PRESETn = 1'b1;
    logic        PSEL    = 1'b0;
    logic        PENABLE = 1'b0;
    logic        PWRITE  = 1'b0;
    logic [7:0]  PADDR   = 8'h00;
    logic [31:0] PWDATA  = 32'h0;
    logic        ref_clk = 1'b0;
    logic        clk_div = 1'b0;
    logic        late    = 1'b0;
    logic        early   = 1'b0;
    logic        vc_low  = 1'b0;
    logic        vc_high = 1'b0;

    logic [31:0] PRDATA;
    logic        PREADY, PSLVERR, irq;
    logic        pll_en, ana_en, pfd_en, pump_en, preset, window_en, cal_up, cal_dn;
    logic [3:0]  band;
    logic [4:0]  trim;
    logic [4:0]  div_n;

    grifo_ctrl dut (.*);

    // The reference runs only while pll_en and the divider only while ana_en,
    // as on the chip, so only the asynchronous resets act before ENABLE.
    always #11.5 PCLK = ~PCLK;
    always #10.0 ref_clk = pll_en === 1'b1 ? ~ref_clk : 1'b0;
    always #12.7 clk_div = ana_en === 1'b1 ? ~clk_div : 1'b0;

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    localparam int OUTPUTS = 15;

    bit unknown [OUTPUTS];
    int checks = 0;
    int count  = 0;

    task automatic check(input string where);
        logic [OUTPUTS-1:0] now;
        now = {$isunknown(PRDATA), $isunknown(PREADY), $isunknown(PSLVERR), $isunknown(irq),
               $isunknown(pll_en), $isunknown(ana_en), $isunknown(pfd_en), $isunknown(pump_en),
               $isunknown(preset), $isunknown(window_en), $isunknown(cal_up), $isunknown(cal_dn),
               $isunknown(band), $isunknown(trim), $isunknown(div_n)};
        for (int index = 0; index < OUTPUTS; index++)
            if (now[OUTPUTS - 1 - index]) begin
                if (!unknown[index])
                    $display("note: output %0d unknown %s", index, where);
                unknown[index] = 1'b1;
            end
        checks++;
    endtask

    task automatic apb(input logic write, input logic [7:0] address, input logic [31:0] data);
        @(posedge PCLK);
        PSEL    <= 1'b1;
        PWRITE  <= write;
        PADDR   <= address;
        PWDATA  <= data;
        @(posedge PCLK);
        PENABLE <= 1'b1;
        #1 check($sformatf("in an access to 0x%02h", address));
        @(posedge PCLK);
        PSEL    <= 1'b0;
        PENABLE <= 1'b0;
        PWRITE  <= 1'b0;
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    // PRESETn falls just after time 0, so that every asynchronous reset sees
    // its edge whatever the order of the processes at time 0
    initial begin
        #1 PRESETn = 1'b0;
        repeat (4) @(posedge PCLK);
        #1 check("in reset");

        PRESETn = 1'b1;
        repeat (8) @(posedge PCLK);
        #1 check("after reset");

        for (int address = 0; address <= 8'h20; address += 4)
            apb(1'b0, 8'(address), 32'h0);

        // enabled, so the reference and divider domains leave their reset
        apb(1'b1, 8'h04, 32'd14);
        apb(1'b1, 8'h08, 32'd314573);
        apb(1'b1, 8'h00, 32'h7F);
        repeat (40) begin
            repeat (10) @(posedge PCLK);
            #1 check("enabled");
        end
        for (int address = 0; address <= 8'h20; address += 4)
            apb(1'b0, 8'(address), 32'h0);

        // ENABLE cleared again
        apb(1'b1, 8'h00, 32'h02);
        repeat (20) @(posedge PCLK);
        #1 check("disabled");

        for (int index = 0; index < OUTPUTS; index++)
            count += unknown[index];
        $display("note: %0d checks of %0d outputs", checks, OUTPUTS);
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
