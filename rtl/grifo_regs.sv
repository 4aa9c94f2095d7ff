// =============================================================================
// grifo_regs.sv   APB register block on PCLK
// =============================================================================

`timescale 1ns / 1ps

module grifo_regs #(
    parameter int COUNT_WIDTH  = 11,
    parameter int TARGET_WIDTH = 8
) (
    input  logic                    PCLK,
    input  logic                    PRESETn,
    input  logic                    PSEL,
    input  logic                    PENABLE,
    input  logic                    PWRITE,
    input  logic [7:0]              PADDR,
    input  logic [31:0]             PWDATA,
    output logic [31:0]             PRDATA,
    output logic                    PREADY,
    output logic                    PSLVERR,
    output logic                    irq,

    // control fields
    output logic                    enable,
    output logic                    start,
    output logic                    frac_mode,
    output logic                    window_force,
    output logic                    dither,
    output logic                    auto_relock,
    output logic                    override,
    output logic [4:0]              nint,
    output logic [19:0]             nfrac,
    output logic [3:0]              cal_band,
    output logic [4:0]              cal_trim,
    output logic [TARGET_WIDTH-1:0] trim_target,
    output logic                    relock,
    input  logic                    relock_taken,

    // status from the reference domain
    input  logic                    ref_ok,
    input  logic                    status_lock,
    input  logic                    band_fail,
    input  logic                    trim_fail,
    input  logic                    lost_toggle,
    input  logic                    drift_toggle,
    input  logic [3:0]              state,
    input  logic [3:0]              band,
    input  logic [4:0]              trim,
    input  logic [COUNT_WIDTH-1:0]  count
);

    // -------------------------------------------------------------------------
    // Map
    // -------------------------------------------------------------------------

    localparam logic [7:0] ADDR_CTRL        = 8'h00;
    localparam logic [7:0] ADDR_NINT        = 8'h04;
    localparam logic [7:0] ADDR_NFRAC       = 8'h08;
    localparam logic [7:0] ADDR_STATUS      = 8'h0C;
    localparam logic [7:0] ADDR_CAL         = 8'h10;
    localparam logic [7:0] ADDR_TRIM_TARGET = 8'h14;
    localparam logic [7:0] ADDR_COUNT       = 8'h18;
    localparam logic [7:0] ADDR_ID          = 8'h1C;

    localparam logic [31:0] ID_VALUE = 32'h4752_4946;

    localparam logic [4:0] NINT_RESET = 5'd15;
    localparam logic [4:0] NINT_MIN   = 5'd10;
    localparam logic [4:0] NINT_MAX   = 5'd20;

    // Four legs forced each way for 256 cycles change the count by
    // 2 * 256 * (Icp / 4) * Rb * kf / f = 2 * 256 * 35 uA * 7.65 kOhm * 0.2 /V
    // = 27.4 at the nominal gain (Icp 140 uA, Rb 7.65 kOhm, kf 0.2 of f per volt).
    localparam logic [TARGET_WIDTH-1:0] TRIM_TARGET_RESET = TARGET_WIDTH'(27);

    // -------------------------------------------------------------------------
    // Access decoding
    // -------------------------------------------------------------------------

    logic access;
    logic write;
    logic known_address;
    logic write_refused;
    logic irq_en;
    logic lost;
    logic drift;
    logic lock_hold;
    logic ref_ok_last;
    logic lock;
    logic busy;

    assign access = PSEL & PENABLE;
    assign write  = access & PWRITE;

    always_comb begin
        case (PADDR)
            ADDR_CTRL, ADDR_NINT, ADDR_NFRAC, ADDR_STATUS,
            ADDR_CAL, ADDR_TRIM_TARGET, ADDR_COUNT, ADDR_ID: known_address = 1'b1;
            default:                                          known_address = 1'b0;
        endcase
    end

    // values out of range are refused and the register keeps its old value
    always_comb begin
        case (PADDR)
            ADDR_NINT:        write_refused = PWDATA < 32'(NINT_MIN) || PWDATA > 32'(NINT_MAX);
            ADDR_NFRAC:       write_refused = PWDATA[31:20] != 12'd0;
            ADDR_CAL:         write_refused = PWDATA[8:4] == 5'd0;
            ADDR_TRIM_TARGET: write_refused = PWDATA == 32'd0 || (PWDATA >> TARGET_WIDTH) != 32'd0;
            ADDR_COUNT,
            ADDR_ID:          write_refused = 1'b1;
            default:          write_refused = 1'b0;
        endcase
    end

    assign PREADY  = 1'b1;
    assign PSLVERR = access & (!known_address | (PWRITE & write_refused));

    // -------------------------------------------------------------------------
    // Registers
    // -------------------------------------------------------------------------

    logic accepted;

    assign accepted = write & known_address & !write_refused;

    always_ff @(posedge PCLK or negedge PRESETn) begin
        if (!PRESETn) begin
            enable       <= 1'b0;
            start        <= 1'b0;
            frac_mode    <= 1'b0;
            window_force <= 1'b0;
            dither       <= 1'b0;
            auto_relock  <= 1'b0;
            irq_en       <= 1'b0;
            nint         <= NINT_RESET;
            nfrac        <= 20'd0;
            cal_band     <= 4'd0;
            cal_trim     <= 5'd16;
            override     <= 1'b0;
            trim_target  <= TRIM_TARGET_RESET;
        end else if (accepted) begin
            case (PADDR)
                ADDR_CTRL: begin
                    enable       <= PWDATA[0];
                    start        <= PWDATA[1];
                    frac_mode    <= PWDATA[2];
                    window_force <= PWDATA[3];
                    dither       <= PWDATA[4];
                    auto_relock  <= PWDATA[5];
                    irq_en       <= PWDATA[6];
                end
                ADDR_NINT:
                    nint <= PWDATA[4:0];
                ADDR_NFRAC:
                    nfrac <= PWDATA[19:0];
                ADDR_CAL: begin
                    cal_band <= PWDATA[3:0];
                    cal_trim <= PWDATA[8:4];
                    override <= PWDATA[9];
                end
                ADDR_TRIM_TARGET:
                    trim_target <= PWDATA[TARGET_WIDTH-1:0];
                default: ;
            endcase
        end
    end

    // -------------------------------------------------------------------------
    // Relock requests
    // -------------------------------------------------------------------------

    // The relock bit of the control word flips once for every word taken by
    // the crossing after one or more requests. Flipping it at each write
    // instead would let two writes between samples (NINT then NFRAC) cancel.
    logic relock_request;
    logic relock_pending;
    logic relock_sent;

    assign relock_request = accepted && (PADDR == ADDR_NINT || PADDR == ADDR_NFRAC
                         || (PADDR == ADDR_CTRL && (PWDATA[2] != frac_mode || PWDATA[3] != window_force)));
    assign relock = relock_sent ^ relock_pending;

    always_ff @(posedge PCLK or negedge PRESETn) begin
        if (!PRESETn) begin
            relock_pending <= 1'b0;
            relock_sent    <= 1'b0;
        end else begin
            if (relock_taken)
                relock_sent <= relock;
            if (relock_request)
                relock_pending <= 1'b1;
            else if (relock_taken)
                relock_pending <= 1'b0;
        end
    end

    // -------------------------------------------------------------------------
    // Status
    // -------------------------------------------------------------------------

    // REF_OK falling clears LOCK at once and sets LOST here, because the
    // reference domain stops with its clock. LOCK stays masked until the
    // reference domain has dropped its own lock.
    logic ref_ok_fell;
    logic lost_last;
    logic drift_last;
    logic lost_event;
    logic drift_event;

    assign ref_ok_fell = ref_ok_last & !ref_ok & enable;
    assign lost_event  = lost_toggle != lost_last;
    assign drift_event = drift_toggle != drift_last;

    always_ff @(posedge PCLK or negedge PRESETn) begin
        if (!PRESETn) begin
            lost        <= 1'b0;
            drift       <= 1'b0;
            lock_hold   <= 1'b0;
            ref_ok_last <= 1'b0;
            lost_last   <= 1'b0;
            drift_last  <= 1'b0;
            irq         <= 1'b0;
        end else begin
            ref_ok_last <= ref_ok;
            lost_last   <= lost_toggle;
            drift_last  <= drift_toggle;

            if (ref_ok_fell)
                lock_hold <= 1'b1;
            else if (!status_lock)
                lock_hold <= 1'b0;

            if (lost_event || ref_ok_fell)
                lost <= 1'b1;
            else if (write && PADDR == ADDR_STATUS && PWDATA[4])
                lost <= 1'b0;

            if (drift_event)
                drift <= 1'b1;
            else if (write && PADDR == ADDR_STATUS && PWDATA[5])
                drift <= 1'b0;

            irq <= irq_en & (lost | drift | band_fail | trim_fail);
        end
    end

    assign lock = status_lock & ref_ok & !lock_hold;
    assign busy = state == 4'd1 || state == 4'd2 || state == 4'd3 || state == 4'd4;

    // -------------------------------------------------------------------------
    // Read data
    // -------------------------------------------------------------------------

    always_comb begin
        PRDATA = 32'd0;
        if (PSEL && !PWRITE) begin
            case (PADDR)
                ADDR_CTRL:        PRDATA = {25'd0, irq_en, auto_relock, dither, window_force,
                                            frac_mode, start, enable};
                ADDR_NINT:        PRDATA = {27'd0, nint};
                ADDR_NFRAC:       PRDATA = {12'd0, nfrac};
                ADDR_STATUS:      PRDATA = {3'd0, trim, 4'd0, band, 4'd0, state, 1'b0, ref_ok,
                                            drift, lost, trim_fail, band_fail, busy, lock};
                ADDR_CAL:         PRDATA = {22'd0, override, cal_trim, cal_band};
                ADDR_TRIM_TARGET: PRDATA = 32'(trim_target);
                ADDR_COUNT:       PRDATA = 32'(count);
                ADDR_ID:          PRDATA = ID_VALUE;
                default:          PRDATA = 32'd0;
            endcase
        end
    end

endmodule
