// Array leakage against its supply, piecewise linear in log current

`timescale 1ns / 1ps

module array_leak_model (
    input  real varray,
    output real iarray_na
);
    import model_params::*;

    int  segment;
    real fraction;

    initial iarray_na = 0.0;

    // Past the ends the end segment's slope carries on
    always begin
        wait (loaded);
        segment = 0;
        for (int i = 1; i < leak_count - 1; i++)
            if (varray > leak_v[i]) segment = i;
        fraction = (varray - leak_v[segment]) / (leak_v[segment + 1] - leak_v[segment]);
        iarray_na = leak_na[segment] * $pow(leak_na[segment + 1] / leak_na[segment], fraction);
        #(STEP_NS);
    end
endmodule
