// =============================================================================
// grifo_mash_cosim.sv   grifo_mash with run settings for d_cosim
// =============================================================================

`timescale 1ns / 1ps

module grifo_mash_cosim (
    input  logic       clk_div,
    output logic [4:0] div_n
);

    // -------------------------------------------------------------------------
    // Run settings
    // -------------------------------------------------------------------------

    // ngspice passes sim_args to vvp as plusargs and lowers their case, and it
    // carries on when the simulation stops. A missing or bad setting therefore
    // leaves div_n unknown and prints an error line for the caller to catch.
    int          nint_arg, nfrac_arg, frac_en_arg, dither_arg;
    real         release_ns;
    logic [4:0]  nint;
    logic [19:0] nfrac;
    logic        frac_en;
    logic        dither;
    logic        valid = 1'b0;
    bit          found;

    initial begin
        found  = 1'b1;
        found &= $value$plusargs("nint=%d", nint_arg);
        found &= $value$plusargs("nfrac=%d", nfrac_arg);
        found &= $value$plusargs("frac_en=%d", frac_en_arg);
        found &= $value$plusargs("dither=%d", dither_arg);
        if (!$value$plusargs("release_ns=%f", release_ns)) release_ns = 0.0;

        if (!found)
            $display("\nerror: grifo_mash_cosim needs +nint, +nfrac, +frac_en and +dither");
        else if (nint_arg < 10 || nint_arg > 20 || nfrac_arg < 0 || nfrac_arg >= (1 << 20)
                 || frac_en_arg < 0 || frac_en_arg > 1 || dither_arg < 0 || dither_arg > 1
                 || release_ns < 0.0)
            $display("\nerror: grifo_mash_cosim settings out of range: nint %0d nfrac %0d frac_en %0d dither %0d",
                     nint_arg, nfrac_arg, frac_en_arg, dither_arg);
        else begin
            nint    = 5'(nint_arg);
            nfrac   = 20'(nfrac_arg);
            frac_en = frac_en_arg[0];
            dither  = dither_arg[0];
            valid   = 1'b1;
            $display("\nnote: grifo_mash_cosim nint %0d nfrac %0d frac_en %0d dither %0d release %.3f ns",
                     nint, nfrac, frac_en, dither, release_ns);
        end
    end

    // -------------------------------------------------------------------------
    // Power-on reset
    // -------------------------------------------------------------------------

    // The reset is asserted 1 ps into the run, so that grifo_mash sees a
    // falling edge. Release goes through two flops on clk_div, as in grifo_sync.
    logic       power_on_n;
    logic [1:0] release_sync;
    logic       rst_n;

    initial begin
        #0.001 power_on_n = 1'b0;
        #(release_ns) power_on_n = 1'b1;
    end

    always_ff @(posedge clk_div or negedge power_on_n) begin
        if (!power_on_n)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};
    end

    assign rst_n = release_sync[1];

    // -------------------------------------------------------------------------
    // Modulator
    // -------------------------------------------------------------------------

    logic [4:0] mash_div_n;
    logic       started = 1'b0;

    grifo_mash mash (
        .clk_div (clk_div),
        .rst_n   (rst_n),
        .nint    (nint),
        .nfrac   (nfrac),
        .frac_en (frac_en),
        .dither  (dither),
        .div_n   (mash_div_n)
    );

    // div_n holds nint until the reset has reached the registers, so the
    // operating point of the divider never sees an unknown ratio.
    initial #0.002 started = 1'b1;

    assign div_n = !valid  ? 5'bxxxxx
                 : started ? mash_div_n
                 :           nint;

endmodule
