// MASH 1-1 modulator
`timescale 1ns / 1ps

module mash2 #(
    parameter int FRACTION_BITS = 16
) (
    input  logic                     tick,
    input  logic                     rst_n,
    input  logic                     advance,
    input  logic                     ssc_enable,
    input  logic [FRACTION_BITS-1:0] fraction,
    input  logic                     integer_part,
    output logic signed [2:0]        k_out
);

    logic [FRACTION_BITS-1:0] accumulator1, accumulator2;
    logic                     carry2_delayed;

    logic [FRACTION_BITS:0] sum1, sum2;
    logic                   carry1, carry2;
    logic signed [2:0]      k_next;

    // Add both stages
    assign sum1   = {1'b0, accumulator1} + {1'b0, fraction};
    assign carry1 = sum1[FRACTION_BITS];
    assign sum2   = {1'b0, accumulator2} + {1'b0, sum1[FRACTION_BITS-1:0]};
    assign carry2 = sum2[FRACTION_BITS];
    assign k_next = $signed({2'b00, integer_part}) + $signed({2'b00, carry1})
                  + $signed({2'b00, carry2}) - $signed({2'b00, carry2_delayed});

    // Step once a divider cycle
    // Disabling clears both accumulators and the carry history on every tick,
    // so no residue can produce a step pair after the spread is turned off.
    always_ff @(posedge tick or negedge rst_n) begin
        if (!rst_n) begin
            accumulator1   <= '0;
            accumulator2   <= '0;
            carry2_delayed <= 1'b0;
            k_out          <= '0;
        end else if (!ssc_enable) begin
            accumulator1   <= '0;
            accumulator2   <= '0;
            carry2_delayed <= 1'b0;
            k_out          <= '0;
        end else if (advance) begin
            accumulator1   <= sum1[FRACTION_BITS-1:0];
            accumulator2   <= sum2[FRACTION_BITS-1:0];
            carry2_delayed <= carry2;
            k_out          <= k_next;
        end
    end

endmodule
