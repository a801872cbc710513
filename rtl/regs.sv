// Register port
`timescale 1ns / 1ps

module regs #(
    parameter int COUNT_BITS = 14
) (
    input  logic                  clock,
    input  logic                  rst_n,
    input  logic                  write,
    input  logic [2:0]            address,
    input  logic [15:0]           write_data,
    output logic [15:0]           read_data,

    input  logic                  lock,
    input  logic                  loss,
    input  logic                  cal_fail,
    input  logic                  cal_done,
    input  logic                  running,
    input  logic [3:0]            state_code,
    input  logic [2:0]            band,
    input  logic [4:0]            trim,
    input  logic [COUNT_BITS-1:0] count_low,
    input  logic [COUNT_BITS-1:0] count_high,
    input  logic [COUNT_BITS-1:0] count_last,

    output logic                  restart,
    output logic                  band_override_enable,
    output logic [2:0]            band_override,
    output logic                  trim_override_enable,
    output logic [4:0]            trim_override,

    output logic                  settings_request,
    input  logic                  settings_acknowledge,
    output logic                  settings_enable,
    output logic [15:0]           settings_depth,
    output logic [15:0]           settings_period
);

    localparam logic [15:0] DEFAULT_DEPTH  = 16'd23593;
    localparam logic [15:0] DEFAULT_PERIOD = 16'd825;

    logic        ssc_enable;
    logic [15:0] depth, period;
    logic        loss_seen;
    logic        acknowledge_sync;
    logic        live_enable;

    assign live_enable = ssc_enable && running;

    // Write the control registers
    always_ff @(posedge clock or negedge rst_n) begin
        if (!rst_n) begin
            ssc_enable           <= 1'b0;
            restart              <= 1'b0;
            band_override_enable <= 1'b0;
            band_override        <= 3'd0;
            trim_override_enable <= 1'b0;
            trim_override        <= 5'd0;
            depth                <= DEFAULT_DEPTH;
            period               <= DEFAULT_PERIOD;
            loss_seen            <= 1'b0;
        end else begin
            restart <= 1'b0;
            if (loss)
                loss_seen <= 1'b1;
            if (write) begin
                case (address)
                    3'd0: begin
                        ssc_enable <= write_data[0];
                        restart    <= write_data[1];
                        if (write_data[2])
                            loss_seen <= 1'b0;
                    end
                    3'd1: begin
                        band_override        <= write_data[2:0];
                        band_override_enable <= write_data[3];
                        trim_override        <= write_data[8:4];
                        trim_override_enable <= write_data[9];
                    end
                    3'd2: depth  <= write_data;
                    3'd3: period <= write_data;
                    default: ;
                endcase
            end
        end
    end

    // Read back settings and status
    always_comb begin
        case (address)
            3'd0:    read_data = {15'd0, ssc_enable};
            3'd1:    read_data = {6'd0, trim_override_enable, trim_override,
                                  band_override_enable, band_override};
            3'd2:    read_data = depth;
            3'd3:    read_data = period;
            3'd4:    read_data = {state_code, trim, band, cal_done, cal_fail, loss_seen, lock};
            3'd5:    read_data = 16'(count_low);
            3'd6:    read_data = 16'(count_high);
            default: read_data = 16'(count_last);
        endcase
    end

    // Hand the spread settings to tick
    // The bundle only changes while no transfer is in flight, so the tick
    // side can copy all of its bits once it sees the request toggle.
    sync2 acknowledge_synchroniser (
        .clock    (clock),
        .rst_n    (rst_n),
        .data_in  (settings_acknowledge),
        .data_out (acknowledge_sync)
    );

    always_ff @(posedge clock or negedge rst_n) begin
        if (!rst_n) begin
            settings_request <= 1'b0;
            settings_enable  <= 1'b0;
            settings_depth   <= DEFAULT_DEPTH;
            settings_period  <= DEFAULT_PERIOD;
        end else if (settings_request == acknowledge_sync
                     && (settings_enable != live_enable || settings_depth != depth
                         || settings_period != period)) begin
            settings_request <= !settings_request;
            settings_enable  <= live_enable;
            settings_depth   <= depth;
            settings_period  <= period;
        end
    end

endmodule
