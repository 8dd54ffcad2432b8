// VCTRL string DAC: the tap of the trim code while enabled, pulled to VDD when off

`timescale 1ns / 1ps

module vctrl_dac_model (
    input  logic [3:0] trim,
    input  logic       enable,
    output real        vctrl
);
    import model_params::*;

    initial vctrl = 0.0;

    always begin
        wait (loaded);
        vctrl = enable ? model_params::vctrl[trim] : vdd;
        #(STEP_NS);
    end
endmodule
