// Pump trim from two counts
`timescale 1ns / 1ps

module gain_trim #(
    parameter int COUNT_BITS = 14,
    parameter int PRODUCT    = 6144,
    parameter int STEP_MIN   = 160,
    parameter int STEP_MAX   = 737
) (
    input  logic                  clock,
    input  logic                  rst_n,
    input  logic                  start,
    input  logic [COUNT_BITS-1:0] count_low,
    input  logic [COUNT_BITS-1:0] count_high,
    output logic                  done,
    output logic [4:0]            code,
    output logic                  fail
);

    logic                  busy;
    logic [4:0]            candidate;
    logic [9:0]            step;
    logic [15:0]           best_error;

    logic signed [COUNT_BITS:0] difference;
    logic [15:0]                product, error;

    assign difference = $signed({1'b0, count_high}) - $signed({1'b0, count_low});
    assign product    = 16'(step) * 16'(5'd8 + candidate);
    assign error      = (product >= 16'(PRODUCT)) ? product - 16'(PRODUCT) : 16'(PRODUCT) - product;

    // Try codes 0 to 31 one a cycle, ties to the lower code
    always_ff @(posedge clock or negedge rst_n) begin
        if (!rst_n) begin
            busy       <= 1'b0;
            candidate  <= 5'd0;
            step       <= '0;
            best_error <= '1;
            done       <= 1'b0;
            code       <= 5'd0;
            fail       <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                candidate  <= 5'd0;
                best_error <= '1;
                code       <= 5'd0;
                if (difference < $signed((COUNT_BITS+1)'(STEP_MIN))
                    || difference > $signed((COUNT_BITS+1)'(STEP_MAX))) begin
                    fail <= 1'b1;
                    done <= 1'b1;
                    busy <= 1'b0;
                end else begin
                    fail <= 1'b0;
                    step <= 10'(difference);
                    busy <= 1'b1;
                end
            end else if (busy) begin
                if (error < best_error) begin
                    best_error <= error;
                    code       <= candidate;
                end
                candidate <= candidate + 5'd1;
                if (candidate == 5'd31) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end
    end

endmodule
