// Step logic for the transistor loop
`timescale 1ns / 1ps

module loop_logic #(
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

    logic              rst_sync_n;
    logic              advance;
    logic signed [2:0] k;

    reset_sync synchroniser (
        .clock      (tick),
        .rst_n      (rst_n),
        .rst_sync_n (rst_sync_n)
    );

    mash2 modulator (
        .tick         (tick),
        .rst_n        (rst_sync_n),
        .advance      (advance),
        .ssc_enable   (SSC_ENABLE),
        .fraction     (FRACTION),
        .integer_part (INTEGER_PART),
        .k_out        (k)
    );

    step_ctrl controller (
        .tick    (tick),
        .rst_n   (rst_sync_n),
        .k_in    (k),
        .advance (advance),
        .se      (se),
        .so      (so),
        .odd_req (odd_req)
    );

endmodule
