// Step logic and lock watch for the settling run
`timescale 1ns / 1ps

module loop_settle_top #(
    parameter logic [15:0] FRACTION     = 16'd47186,
    parameter logic        INTEGER_PART = 1'b0,
    parameter logic        SSC_ENABLE   = 1'b1,
    parameter int          HOLD_CYCLES  = 80
) (
    input  logic       tick,
    input  logic       rst_n,
    input  logic       ref_clock,
    input  logic       fb,
    input  logic       vco_div,
    output logic [2:0] se,
    output logic [2:0] so,
    output logic       odd_req,
    output logic       settled
);

    logic_cosim_top #(
        .FRACTION     (FRACTION),
        .INTEGER_PART (INTEGER_PART),
        .SSC_ENABLE   (SSC_ENABLE)
    ) logic_top (
        .tick    (tick),
        .rst_n   (rst_n),
        .se      (se),
        .so      (so),
        .odd_req (odd_req)
    );

    loop_settle_watch #(
        .HOLD_CYCLES (HOLD_CYCLES)
    ) watch (
        .ref_clock (ref_clock),
        .fb        (fb),
        .vco_div   (vco_div),
        .tick      (tick),
        .k_valid   (logic_top.reset_n && logic_top.step_logic.advance),
        .k         (logic_top.step_logic.k),
        .done      (settled)
    );

endmodule
