// act_sw and hold_sw: VARRAY on VDD, or on VRAIL through the hold switch's resistance

`timescale 1ns / 1ps

module switches_model (
    input  logic to_rail,
    input  real  vrail,
    input  real  iarray_na,
    output real  varray
);
    import model_params::*;

    initial varray = 0.0;

    always begin
        wait (loaded);
        varray = to_rail ? vrail - hold_r_kohm * iarray_na * 1e-6 : vdd;
        #(STEP_NS);
    end
endmodule
