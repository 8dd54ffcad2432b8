// Standby LDO: static output against VSET and load, first-order settling

`timescale 1ns / 1ps

module ldo_model (
    input  logic enable,
    input  logic cal,
    input  real  vset,
    input  real  iload_na,
    output real  vrail
);
    import model_params::*;

    real target, tau_us;

    initial vrail = 0.0;

    // kOhm times nA is uV
    always begin
        wait (loaded);
        target = enable ? ldo_gain * vset + ldo_offset - ldo_rout_kohm * iload_na * 1e-6 : 0.0;
        tau_us = enable && cal ? ldo_tau_cal_us : ldo_tau_sleep_us;
        vrail = settle(vrail, target, tau_us);
        #(STEP_NS);
    end
endmodule
