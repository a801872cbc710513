// Four kit delay cells in series
`timescale 1ns / 1ps

module delay_chain (
    input  logic data_in,
    output logic data_out
);

    logic [4:0] taps;

    assign taps[0]  = data_in;
    assign data_out = taps[4];

    for (genvar i = 0; i < 4; i++) begin : stage
        sky130_fd_sc_hd__dlygate4sd3_1 delay (
            .A (taps[i]),
            .X (taps[i+1])
        );
    end

endmodule
