// Step logic top for d_cosim
`timescale 1ns / 1ps

module logic_cosim_top #(
    parameter logic [15:0] FRACTION     = 16'd47186,
    parameter logic        INTEGER_PART = 1'b0,
    parameter logic        SSC_ENABLE   = 1'b1
) (
    input  logic       tick,
    input  logic       rst_n,
    output logic [2:0] se,
    output logic [2:0] so,
    output logic       odd_req
);

    // Hold the reset input high for the first picosecond
    // The shim sets its inputs before any flop waits for an edge and then
    // passes only changes, so a rstb held low from time zero reaches no flop.
    // The falling edge at 1 ps resets the logic as the low level would.
    logic start = 1'b1;

    initial #0.001 start = 1'b0;

    loop_logic #(
        .FRACTION     (FRACTION),
        .INTEGER_PART (INTEGER_PART),
        .SSC_ENABLE   (SSC_ENABLE)
    ) step_logic (
        .tick    (tick),
        .rst_n   (rst_n | start),
        .se      (se),
        .so      (so),
        .odd_req (odd_req)
    );

endmodule
