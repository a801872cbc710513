// Lock watch of the settling run
`timescale 1ns / 1ps

module loop_settle_watch #(
    parameter real PERIOD_NS   = 40.0,
    parameter int  MODULUS     = 30,
    parameter int  VCO_DIVIDE  = 30,
    parameter real SPAN_NS     = 2000.0,
    parameter int  HOLD_CYCLES = 80,
    parameter real BAND_NS     = 0.4,
    parameter real PPM         = 60.0
) (
    input  logic              ref_clock,
    input  logic              fb,
    input  logic              vco_div,
    input  logic              tick,
    input  logic              k_valid,
    input  logic signed [2:0] k,
    output logic              done
);

    localparam int ERRORS = 256;
    localparam int EDGES  = 256;
    localparam int STEPS  = 256;

    real ref_times [ERRORS];
    real errors    [ERRORS];
    bit  paired    [ERRORS];
    real vco_times [EDGES];
    real k_times   [STEPS];
    int  k_values  [STEPS];
    int  error_count = 0;
    int  vco_count   = 0;
    int  k_count     = 0;

    real ref_time  = 0.0;
    real fb_time   = -1.0e9;
    real lead_error = 0.0;
    bit  ref_open   = 1'b0;

    initial done = 1'b0;

    // Record the divided VCO edges and the k values as the logic takes them
    always @(posedge vco_div) begin
        vco_times[vco_count % EDGES] = $realtime;
        vco_count = vco_count + 1;
    end

    always @(posedge tick) begin
        if (k_valid) begin
            k_times[k_count % STEPS]  = $realtime;
            k_values[k_count % STEPS] = k;
            k_count = k_count + 1;
        end
    end

    // Pair each reference edge with its nearest fb edge
    // A reference edge stays open until the next fb edge, which may lie
    // nearer than the fb edge before it.
    always @(posedge ref_clock) begin
        if (ref_open)
            record(ref_time, lead_error, lead_error >= -PERIOD_NS / 2);
        ref_time = $realtime;
        lead_error = fb_time - ref_time;
        ref_open = 1'b1;
    end

    always @(posedge fb) begin
        real lag_error;
        fb_time = $realtime;
        if (ref_open) begin
            lag_error = fb_time - ref_time;
            if (lag_error <= -lead_error)
                record(ref_time, lag_error, lag_error <= PERIOD_NS / 2);
            else
                record(ref_time, lead_error, lead_error >= -PERIOD_NS / 2);
            ref_open = 1'b0;
        end
    end

    task automatic record(input real at, input real error, input bit valid);
        ref_times[error_count % ERRORS] = at;
        errors[error_count % ERRORS]    = error;
        paired[error_count % ERRORS]    = valid;
        error_count = error_count + 1;
        if (!done && locked($realtime))
            done = 1'b1;
    endtask

    // Judge the lock rule with tighter band and frequency limits
    function automatic bit locked(input real now);
        real centre, frequency, target, first, last, k_sum;
        int  count, index, edges, steps;

        if (error_count < HOLD_CYCLES || vco_count < 3)
            return 1'b0;

        // Take the mean phase error of the span
        centre = 0.0;
        count  = 0;
        for (int n = 1; n <= HOLD_CYCLES; n++) begin
            index = (error_count - n) % ERRORS;
            if (!paired[index])
                return 1'b0;
            if (ref_times[index] >= now - SPAN_NS) begin
                centre = centre + errors[index];
                count  = count + 1;
            end
        end
        if (count == 0)
            return 1'b0;
        centre = centre / count;

        // Hold every error of the last cycles within the band
        for (int n = 1; n <= HOLD_CYCLES; n++) begin
            index = (error_count - n) % ERRORS;
            if (errors[index] - centre > BAND_NS || centre - errors[index] > BAND_NS)
                return 1'b0;
        end

        // Compare the mean VCO frequency with the logged k
        edges = 0;
        last  = vco_times[(vco_count - 1) % EDGES];
        first = last;
        for (int n = 1; n <= vco_count && n <= EDGES; n++) begin
            index = (vco_count - n) % EDGES;
            if (vco_times[index] < now - SPAN_NS)
                break;
            first = vco_times[index];
            edges = edges + 1;
        end
        if (edges < 3 || edges == EDGES)
            return 1'b0;
        frequency = VCO_DIVIDE * (edges - 1) / (last - first);

        k_sum = 0.0;
        steps = 0;
        for (int n = 1; n <= k_count && n <= STEPS; n++) begin
            index = (k_count - n) % STEPS;
            if (k_times[index] + PERIOD_NS < now - SPAN_NS)
                break;
            if (k_times[index] + PERIOD_NS < now) begin
                k_sum = k_sum + k_values[index];
                steps = steps + 1;
            end
        end
        if (steps == 0)
            return 1'b0;
        target = (MODULUS - k_sum / steps / 10.0) / PERIOD_NS;
        return frequency / target - 1.0 <= PPM * 1.0e-6 && 1.0 - frequency / target <= PPM * 1.0e-6;
    endfunction

endmodule
