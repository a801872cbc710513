// Triangular spread profile
`timescale 1ns / 1ps

module profile (
    input  logic        tick,
    input  logic        rst_n,
    input  logic        advance,
    input  logic        settings_request,
    output logic        settings_acknowledge,
    input  logic        settings_enable,
    input  logic [15:0] settings_depth,
    input  logic [15:0] settings_period,
    output logic        active,
    output logic [16:0] k
);

    // Depth is 2.14 fixed point and k has 16 fractional bits
    localparam logic [14:0] DEPTH_LIMIT = 15'h7fff;

    logic        request_sync;
    logic        pending_enable;
    logic [15:0] pending_period;

    logic        dividing;
    logic [4:0]  divide_left;
    logic [17:0] dividend;
    logic [15:0] partial;
    logic [16:0] pending_slope;
    logic [15:0] pending_remainder;

    logic [15:0] period, phase;
    logic [16:0] slope;
    logic [15:0] slope_remainder;
    logic [15:0] remainder;

    logic [14:0] depth_clamped;
    logic [15:0] period_clamped;
    logic [16:0] partial_next;
    logic        subtract;

    logic        rising, falling, wrap, ready;
    logic [16:0] remainder_up;
    logic signed [17:0] remainder_down;

    // Clamp depth below 2.0 and period to at least two cycles
    assign depth_clamped  = settings_depth[15] ? DEPTH_LIMIT : settings_depth[14:0];
    assign period_clamped = (settings_period < 16'd2) ? 16'd2 : settings_period;

    // Copy the settings on a new request
    sync2 request_synchroniser (
        .clock    (tick),
        .rst_n    (rst_n),
        .data_in  (settings_request),
        .data_out (request_sync)
    );

    // Divide twice the depth by the period, one bit a tick
    assign partial_next = {partial, dividend[17]};
    assign subtract     = partial_next >= {1'b0, pending_period};

    always_ff @(posedge tick or negedge rst_n) begin
        if (!rst_n) begin
            settings_acknowledge <= 1'b0;
            pending_enable       <= 1'b0;
            pending_period       <= 16'd825;
            dividing             <= 1'b0;
            divide_left          <= '0;
            dividend             <= '0;
            partial              <= '0;
            pending_slope        <= '0;
            pending_remainder    <= '0;
        end else if (request_sync != settings_acknowledge) begin
            settings_acknowledge <= request_sync;
            pending_enable       <= settings_enable;
            pending_period       <= period_clamped;
            dividing             <= 1'b1;
            divide_left          <= 5'd18;
            dividend             <= {depth_clamped, 3'b000};
            partial              <= '0;
            pending_slope        <= '0;
        end else if (dividing) begin
            partial       <= 16'(subtract ? partial_next - {1'b0, pending_period} : partial_next);
            pending_slope <= {pending_slope[15:0], subtract};
            dividend      <= {dividend[16:0], 1'b0};
            divide_left   <= divide_left - 5'd1;
            if (divide_left == 5'd1) begin
                dividing          <= 1'b0;
                pending_remainder <= subtract ? 16'(partial_next - {1'b0, pending_period})
                                              : 16'(partial_next);
            end
        end
    end

    // Rise, hold one cycle for an odd period, then fall
    // k x period + remainder always equals depth x (period - abs(2 x phase - period)),
    // so the triangle returns to exactly zero at the end of each period.
    assign rising         = ({phase, 1'b0} + 17'd2) <= {1'b0, period};
    assign falling        = {phase, 1'b0} >= {1'b0, period};
    assign remainder_up   = {1'b0, remainder} + {1'b0, slope_remainder};
    assign remainder_down = $signed({2'b00, remainder}) - $signed({2'b00, slope_remainder});

    // Take new settings only where the triangle starts and k is zero
    assign wrap  = !active || phase == period - 16'd1;
    assign ready = !dividing && request_sync == settings_acknowledge;

    always_ff @(posedge tick or negedge rst_n) begin
        if (!rst_n) begin
            active          <= 1'b0;
            period          <= 16'd825;
            slope           <= '0;
            slope_remainder <= '0;
            phase           <= '0;
            remainder       <= '0;
            k               <= '0;
        end else if (advance) begin
            if (wrap) begin
                phase     <= '0;
                remainder <= '0;
                k         <= '0;
                if (ready) begin
                    active          <= pending_enable;
                    period          <= pending_period;
                    slope           <= pending_slope;
                    slope_remainder <= pending_remainder;
                end
            end else begin
                phase <= phase + 16'd1;
                if (rising) begin
                    if (remainder_up >= {1'b0, period}) begin
                        remainder <= 16'(remainder_up - {1'b0, period});
                        k         <= k + slope + 17'd1;
                    end else begin
                        remainder <= 16'(remainder_up);
                        k         <= k + slope;
                    end
                end else if (falling) begin
                    if (remainder_down < 0) begin
                        remainder <= 16'(remainder_down + $signed({2'b00, period}));
                        k         <= k - slope - 17'd1;
                    end else begin
                        remainder <= 16'(remainder_down);
                        k         <= k - slope;
                    end
                end
            end
        end
    end

endmodule
