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

    localparam real RESET_NS = 2.0;

    logic opening = 1'b1;
    logic holding = 1'b0;
    logic reset_n;
    int   k_log;

    // Pulse the reset after start
    // The shim sets its inputs to 0 before any flop waits for an edge and then
    // passes only changes, so a rstb held at one level from time zero would
    // never reset the logic. The pulse falls at 1 ps whatever rstb does, and
    // rstb takes over once the pulse ends.
    initial begin
        #0.001;
        opening = 1'b0;
        holding = 1'b1;
        #(RESET_NS);
        holding = 1'b0;
    end

    assign reset_n = (rst_n | opening) & !holding;

    loop_logic #(
        .FRACTION     (FRACTION),
        .INTEGER_PART (INTEGER_PART),
        .SSC_ENABLE   (SSC_ENABLE)
    ) step_logic (
        .tick    (tick),
        .rst_n   (reset_n),
        .se      (se),
        .so      (so),
        .odd_req (odd_req)
    );

    // Log each k as the step controller takes it
    // The bench reads logic_k.txt from the run folder for the lock rule.
    initial k_log = $fopen("logic_k.txt", "w");

    always @(posedge tick) begin
        if (reset_n && step_logic.advance) begin
            $fdisplay(k_log, "%.4f %0d", $realtime, step_logic.k);
            $fflush(k_log);
        end
    end

endmodule
