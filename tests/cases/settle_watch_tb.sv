// Settling watch on synthetic edges
`timescale 1ns / 1fs

module settle_watch_tb;

    real offset_ns = 1.0;
    real jump_ns   = 0.0;
    real ppm       = 0.0;
    int  jump_at   = 0;
    int  k_step    = 0;
    int  vco_k     = 0;
    int  cycles    = 150;
    int  fb_cut    = 0;

    logic              ref_clock = 1'b0;
    logic              fb        = 1'b0;
    logic              vco_div   = 1'b0;
    logic              tick      = 1'b0;
    logic              k_valid   = 1'b1;
    logic signed [2:0] k         = '0;
    logic              done;

    real vco_period;

    loop_settle_watch watch (
        .ref_clock (ref_clock),
        .fb        (fb),
        .vco_div   (vco_div),
        .tick      (tick),
        .k_valid   (k_valid),
        .k         (k),
        .done      (done)
    );

    // Read the case
    initial begin
        void'($value$plusargs("offset_ns=%f", offset_ns));
        void'($value$plusargs("jump_ns=%f", jump_ns));
        void'($value$plusargs("jump_at=%d", jump_at));
        void'($value$plusargs("ppm=%f", ppm));
        void'($value$plusargs("k=%d", k_step));
        vco_k = k_step;
        void'($value$plusargs("vco_k=%d", vco_k));
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("fb_cut=%d", fb_cut));
        k = 3'(k_step);
        vco_period = 40.0 / (30.0 - vco_k / 10.0) / (1.0 + ppm * 1.0e-6);
        $display("case: offset %.3f ns, jump %.3f ns at cycle %0d, %.1f ppm, k %0d, VCO k %0d",
                 offset_ns, jump_ns, jump_at, ppm, k_step, vco_k);
    end

    // Drive the VCO divided by 30
    initial begin
        #1;
        forever begin
            vco_div = 1'b1;
            #(15 * vco_period);
            vco_div = 1'b0;
            #(15 * vco_period);
        end
    end

    // Drive ref, fb and tick for each cycle
    // fb drifts against ref by the VCO's offset, since it counts VCO periods.
    initial begin
        real fb_time;
        for (int n = 0; n < cycles; n++) begin
            fb_time = offset_ns + (n >= jump_at && jump_at > 0 ? jump_ns : 0.0)
                      - n * 40.0 * ppm * 1.0e-6;
            fork
                begin
                    #20 ref_clock = 1'b1;
                    #20 ref_clock = 1'b0;
                end
                begin
                    #(20.0 + fb_time) fb = (fb_cut == 0 || n < fb_cut);
                    #10 fb = 1'b0;
                end
                begin
                    #(15.0 + fb_time) tick = 1'b1;
                    #5 tick = 1'b0;
                end
            join
        end
        #100;
        if (done)
            $display("settled");
        else
            $display("not settled");
        $finish;
    end

    always @(posedge done)
        $display("settled at %.3f ns", $realtime);

endmodule
