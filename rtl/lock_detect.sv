// Lock and loss-of-lock detector
`timescale 1ns / 1ps

module lock_detect #(
    parameter int COUNT_BITS     = 14,
    parameter int CLEAN_CYCLES   = 64,
    parameter int FAILED_CYCLES  = 4,
    parameter int TARGET_COUNT   = 768,
    parameter int COUNT_ERROR    = 7
) (
    input  logic                  ref_clock,
    input  logic                  rst_n,
    input  logic                  up,
    input  logic                  dn,
    input  logic                  enable,
    input  logic                  count_valid,
    input  logic [COUNT_BITS-1:0] count,
    output logic                  lock,
    output logic                  loss
);

    logic       ref_delayed, dn_delayed;
    logic       up_late, dn_late, dn_early;
    logic       up_late_ref, dn_late_ref, dn_early_ref;
    logic       failed, count_off;
    logic [6:0] clean_run;
    logic [2:0] failed_run;

    logic [COUNT_BITS-1:0] count_error;

    // Delay ref and dn by four kit cells each
    delay_chain ref_chain (
        .data_in  (ref_clock),
        .data_out (ref_delayed)
    );

    delay_chain dn_chain (
        .data_in  (dn),
        .data_out (dn_delayed)
    );

    // Sample the pump pulses after the delayed edge
    always_ff @(posedge ref_delayed or negedge rst_n) begin
        if (!rst_n) begin
            up_late <= 1'b0;
            dn_late <= 1'b0;
        end else begin
            up_late <= up;
            dn_late <= dn;
        end
    end

    // Catch fb leading ref by more than the delay
    // The late samples never see this case, because up and dn both end a reset
    // pulse after ref. A dn pulse that began more than a chain delay before ref
    // is still high here.
    always_ff @(posedge ref_clock or negedge rst_n) begin
        if (!rst_n)
            dn_early <= 1'b0;
        else
            dn_early <= dn_delayed;
    end

    // Bring every sample to the next ref edge
    // The late samples settle a chain delay after ref, which leaves almost a
    // whole reference period. The extra flop also lets the early sample resolve.
    always_ff @(posedge ref_clock or negedge rst_n) begin
        if (!rst_n) begin
            up_late_ref  <= 1'b0;
            dn_late_ref  <= 1'b0;
            dn_early_ref <= 1'b0;
        end else begin
            up_late_ref  <= up_late;
            dn_late_ref  <= dn_late;
            dn_early_ref <= dn_early;
        end
    end

    assign failed      = up_late_ref || dn_late_ref || dn_early_ref;
    assign count_error = (count >= COUNT_BITS'(TARGET_COUNT)) ? count - COUNT_BITS'(TARGET_COUNT)
                                                             : COUNT_BITS'(TARGET_COUNT) - count;
    assign count_off   = count_valid && count_error > COUNT_BITS'(COUNT_ERROR);

    // Count clean cycles to lock and failed ones to loss
    always_ff @(posedge ref_clock or negedge rst_n) begin
        if (!rst_n) begin
            clean_run  <= '0;
            failed_run <= '0;
            lock       <= 1'b0;
            loss       <= 1'b0;
        end else begin
            loss <= 1'b0;
            if (!enable) begin
                clean_run  <= '0;
                failed_run <= '0;
                lock       <= 1'b0;
            end else if (!lock) begin
                failed_run <= '0;
                if (failed)
                    clean_run <= '0;
                else if (clean_run == 7'(CLEAN_CYCLES - 1)) begin
                    clean_run <= '0;
                    lock      <= 1'b1;
                end else
                    clean_run <= clean_run + 7'd1;
            end else if (count_off || (failed && failed_run == 3'(FAILED_CYCLES - 1))) begin
                failed_run <= '0;
                lock       <= 1'b0;
                loss       <= 1'b1;
            end else if (failed)
                failed_run <= failed_run + 3'd1;
            else
                failed_run <= '0;
        end
    end

endmodule
