// Real-number model of the standby-retention supply around the controller RTL. The blocks
// step every STEP_NS from parameters that the model bench takes from transistor runs at the
// corner: the two DACs as tables, the LDO as a static line with first-order settling, the
// switches and array leakage, and a canary set whose flag follows its node's fall in HOLD.

`timescale 1ns / 1ps

module avertbitloss_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sleep,
    input  logic       recal,
    input  logic [3:0] trim,
    output logic       ready,
    output logic       error,
    output logic       array_ok,
    output logic [5:0] code,
    output real        varray,
    output real        vrail,
    output real        vset,
    output real        vctrl,
    output real        iarray_na
);
    logic [5:0] fail, rail_code;
    logic       ldo_en, cal_en, canary_rst, canary_hold, to_rail;
    real        iload_na;
    string      path;

    import model_params::load;

    initial begin
        if (!$value$plusargs("params=%s", path)) $fatal(1, "model: give the parameter file as +params=FILE");
        load(path);
    end

    controller core (
        .clk         (clk),
        .rst_n       (rst_n),
        .sleep       (sleep),
        .recal       (recal),
        .fail        (fail),
        .ready       (ready),
        .error       (error),
        .code        (code),
        .rail_code   (rail_code),
        .ldo_en      (ldo_en),
        .cal_en      (cal_en),
        .canary_rst  (canary_rst),
        .canary_hold (canary_hold),
        .to_rail     (to_rail),
        .array_ok    (array_ok)
    );

    vctrl_dac_model vctrl_dac (.trim(trim), .enable(cal_en), .vctrl(vctrl));

    canary_set_model canaries (
        .rst(canary_rst), .hold(canary_hold), .cal_en(cal_en), .vrail(vrail), .vctrl(vctrl), .fail(fail)
    );

    rail_dac_model rail_dac (.code(rail_code), .vset(vset));

    // only the array loads the rail in the hold; the canaries draw picoamperes
    assign iload_na = to_rail ? iarray_na : 0.0;

    ldo_model ldo (.enable(ldo_en), .cal(cal_en), .vset(vset), .iload_na(iload_na), .vrail(vrail));

    switches_model switches (.to_rail(to_rail), .vrail(vrail), .iarray_na(iarray_na), .varray(varray));

    array_leak_model array_leak (.varray(varray), .iarray_na(iarray_na));
endmodule
