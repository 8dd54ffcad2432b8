// Rail string DAC: the tap of the rail code

`timescale 1ns / 1ps

module rail_dac_model (
    input  logic [5:0] code,
    output real        vset
);
    import model_params::*;

    initial vset = 0.0;

    always begin
        wait (loaded);
        vset = model_params::vset[code];
        #(STEP_NS);
    end
endmodule
