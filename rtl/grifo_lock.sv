// =============================================================================
// grifo_lock.sv   Phase lock detector from the PFD flags
// =============================================================================

`timescale 1ns / 1ps

module grifo_lock (
    input  logic ref_clk,
    input  logic ref_rst_n,
    input  logic enable,
    input  logic ref_ok,
    input  logic late,
    input  logic early,
    output logic lock,
    output logic lost
);

    // late and early float while the reference is stopped, so a cycle counts
    // as clean or flagged only while REF_OK holds.
    logic flagged;
    logic clean;

    assign flagged = ref_ok & (late | early);
    assign clean   = ref_ok & !(late | early);

    // -------------------------------------------------------------------------
    // Lock after 256 clean cycles
    // -------------------------------------------------------------------------

    logic [7:0] clean_run;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            clean_run <= 8'd0;
            lock      <= 1'b0;
        end else if (!enable || !ref_ok) begin
            clean_run <= 8'd0;
            lock      <= 1'b0;
        end else begin
            if (!clean)
                clean_run <= 8'd0;
            else if (clean_run != 8'd255)
                clean_run <= clean_run + 8'd1;

            if (lost)
                lock <= 1'b0;
            else if (clean && clean_run == 8'd255)
                lock <= 1'b1;
        end
    end

    // -------------------------------------------------------------------------
    // Loss on four flagged cycles within 256
    // -------------------------------------------------------------------------

    // The ages of the last three flagged cycles are kept. A fourth flag while
    // the oldest of them is at most 255 cycles old means four in 256.
    logic [7:0] age [3];
    logic [2:0] recent;

    assign lost = enable & lock & flagged & recent[2];

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            for (int slot = 0; slot < 3; slot++)
                age[slot] <= 8'd0;
            recent <= 3'b000;
        end else if (!enable) begin
            for (int slot = 0; slot < 3; slot++)
                age[slot] <= 8'd0;
            recent <= 3'b000;
        end else if (flagged) begin
            age[0]    <= 8'd1;
            recent[0] <= 1'b1;
            for (int slot = 1; slot < 3; slot++) begin
                age[slot]    <= age[slot - 1] + 8'd1;
                recent[slot] <= recent[slot - 1] && age[slot - 1] != 8'd255;
            end
        end else begin
            for (int slot = 0; slot < 3; slot++) begin
                if (recent[slot]) begin
                    age[slot] <= age[slot] + 8'd1;
                    if (age[slot] == 8'd255)
                        recent[slot] <= 1'b0;
                end
            end
        end
    end

endmodule
