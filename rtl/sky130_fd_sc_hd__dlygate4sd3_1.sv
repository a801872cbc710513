// Kit delay cell
`timescale 1ns / 1ps

// Synthesis keeps this cell as a black box, so the kit's cell is placed.
// The simulation model takes its delay from the plusarg dlygate_ps, with the
// fast-corner figure as the default.
(* blackbox *)
module sky130_fd_sc_hd__dlygate4sd3_1 (
    input  logic A,
    output logic X
);

`ifdef SIMULATION
    integer delay_ps;

    initial begin
        if (!$value$plusargs("dlygate_ps=%d", delay_ps))
            delay_ps = 350;
    end

    always @(A)
        X <= #(delay_ps * 1ps) A;
`else
    assign X = A;
`endif

endmodule
