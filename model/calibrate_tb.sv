// Model calibration: reset, one sleep request, the stored code

`timescale 1ns / 1ps

module calibrate_tb;
    localparam real PERIOD_NS = 1000.0;
    localparam real RESET_END_NS = 2000.0;
    localparam real SLEEP_NS = 4000.0;
    localparam int  TIMEOUT_CYCLES = 200;

    logic       clk = 1'b0, rst_n = 1'b0, sleep = 1'b0, recal = 1'b0;
    logic [3:0] trim;
    logic       ready, error, array_ok;
    logic [5:0] code;
    real        varray, vrail, vset, vctrl, iarray_na;
    int         trim_code;
    realtime    ready_at;

    avertbitloss_model dut (.*);

    always #(PERIOD_NS / 2) clk = ~clk;

    initial begin
        if (!$value$plusargs("trim=%d", trim_code) || trim_code < 0 || trim_code > 15)
            $fatal(1, "calibrate_tb: give the trim code as +trim=0..15");
        trim = 4'(trim_code);

        #(RESET_END_NS) rst_n = 1'b1;
        #(SLEEP_NS - RESET_END_NS) sleep = 1'b1;

        fork
            wait (ready || error);
            #(TIMEOUT_CYCLES * PERIOD_NS);
        join_any
        if (!(ready || error)) $fatal(1, "calibrate_tb: no ready or error within %0d cycles", TIMEOUT_CYCLES);
        ready_at = $realtime;

        // the held rail after the switch-over has settled
        #(20 * PERIOD_NS);
        $display("model_code = %0d", code);
        $display("model_error = %0d", error);
        $display("model_cal_cycles = %0d", int'($floor((ready_at - SLEEP_NS) / PERIOD_NS)));
        $display("model_vrail_mv = %.2f", vrail * 1000.0);
        $display("model_varray_mv = %.2f", varray * 1000.0);
        $display("model_iarray_na = %.4f", iarray_na);
        $finish;
    end
endmodule
