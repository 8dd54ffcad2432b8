// Canary set: static failure from VCTRL, and the high node's fall in HOLD that the comparators see,
// flagged by the level stage or by the fall stage

`timescale 1ns / 1ps

module canary_set_model (
    input  logic       rst,
    input  logic       hold,
    input  logic       cal_en,
    input  real        vrail,
    input  real        vctrl,
    output logic [5:0] fail
);
    import model_params::*;

    real  vfail_now, high, i_header_na, slope_v, sampled, held_ns;
    logic flagged, rst_before, is_sampled;

    // Failure voltage at this VCTRL, between the trim codes' points, held flat past the ends
    function automatic real failure_voltage(input real v);
        int first, last;
        first = model_params::vctrl[0] < model_params::vctrl[TRIMS - 1] ? 0 : TRIMS - 1;
        last = TRIMS - 1 - first;
        if (v <= model_params::vctrl[first]) return vfail[first];
        if (v >= model_params::vctrl[last])  return vfail[last];
        for (int i = 0; i < TRIMS - 1; i++)
            if ((v - model_params::vctrl[i]) * (v - model_params::vctrl[i + 1]) <= 0.0
                && model_params::vctrl[i] != model_params::vctrl[i + 1])
                return vfail[i] + (vfail[i + 1] - vfail[i]) * (v - model_params::vctrl[i])
                       / (model_params::vctrl[i + 1] - model_params::vctrl[i]);
        return vfail[first];
    endfunction

    initial begin
        fail = 6'h3f;
        flagged = 1'b0;
        rst_before = 1'b0;
        is_sampled = 1'b0;
        high = 0.0;
        sampled = 0.0;
        held_ns = 0.0;
    end

    // nA over fF is V/us, so a step of STEP_NS moves the node by (I / C) * STEP_NS / 1000
    always begin
        wait (loaded);
        vfail_now = failure_voltage(vctrl);
        slope_v = canary_slope_mv * 1e-3;

        if (rst) begin
            high = vrail;
            flagged = 1'b0;
            is_sampled = 1'b0;
            held_ns = 0.0;
        end else begin
            if (rst_before) high = vrail - canary_kick_mv * 1e-3;
            if (hold) begin
                i_header_na = canary_iload_na * $exp((vrail - vfail_now) / slope_v);
                high = high + (i_header_na - canary_iload_na) / canary_cnode_ff * STEP_NS * 1e-3;
                if (high > vrail) high = vrail;
                held_ns = held_ns + STEP_NS;
                // S falls
                if (!is_sampled && held_ns >= canary_sample_us * 1000.0) begin
                    sampled = high;
                    is_sampled = 1'b1;
                end
            end
            if (high < canary_flag_mv * 1e-3) flagged = 1'b1;
            if (is_sampled && high < sampled - canary_fall_mv * 1e-3) flagged = 1'b1;
        end
        rst_before = rst;

        // a disabled comparator is parked at "fail"
        fail = cal_en ? ({6{flagged}} | 6'(canary_stuck)) : 6'h3f;
        #(STEP_NS);
    end
endmodule
