// Closest band count
`timescale 1ns / 1ps

module band_search #(
    parameter int COUNT_BITS   = 14,
    parameter int TARGET_COUNT = 768,
    parameter int TOLERANCE    = 46
) (
    input  logic                  clock,
    input  logic                  rst_n,
    input  logic                  clear,
    input  logic                  load,
    input  logic [2:0]            band,
    input  logic [COUNT_BITS-1:0] count,
    output logic [2:0]            best_band,
    output logic                  found
);

    logic [COUNT_BITS-1:0] error, best_error;

    assign error = (count >= COUNT_BITS'(TARGET_COUNT)) ? count - COUNT_BITS'(TARGET_COUNT)
                                                       : COUNT_BITS'(TARGET_COUNT) - count;
    assign found = (best_error <= COUNT_BITS'(TOLERANCE));

    // Keep the first band of the least error
    always_ff @(posedge clock or negedge rst_n) begin
        if (!rst_n) begin
            best_band  <= 3'd0;
            best_error <= '1;
        end else if (clear) begin
            best_band  <= 3'd0;
            best_error <= '1;
        end else if (load && error < best_error) begin
            best_band  <= band;
            best_error <= error;
        end
    end

endmodule
