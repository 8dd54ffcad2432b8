// d_cosim wrapper: one input and one output vector, since vlnggen reorders ports

`timescale 1ns / 1ps

module controller_cosim (din, dout);
    parameter CODE_OFFSET = 0;

    input  [9:0]  din;
    output [19:0] dout;

    controller #(.CODE_OFFSET(CODE_OFFSET)) core (
        .clk         (din[9]),
        .rst_n       (din[8]),
        .sleep       (din[7]),
        .recal       (din[6]),
        .fail        (din[5:0]),
        .ready       (dout[19]),
        .error       (dout[18]),
        .code        (dout[17:12]),
        .rail_code   (dout[11:6]),
        .ldo_en      (dout[5]),
        .cal_en      (dout[4]),
        .canary_rst  (dout[3]),
        .canary_hold (dout[2]),
        .to_rail     (dout[1]),
        .array_ok    (dout[0])
    );
endmodule
