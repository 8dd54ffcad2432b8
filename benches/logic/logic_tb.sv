// Drives the model from a stimulus file, one row a clock cycle, and writes its outputs a row a cycle

`timescale 1ns / 1ps

module logic_tb;
    localparam real PERIOD_NS = 1000.0;

    logic       clk = 1'b0;
    logic       rst_n, sleep, recal;
    logic [3:0] trim;
    logic       ready, error, array_ok;
    logic [5:0] code;
    real        varray, vrail, vset, vctrl, iarray_na;

    string stimulus_path, trace_path, line;
    int    stimulus, trace, row_rst_n, row_sleep, row_recal, row_trim, fields, cycle;
    int    reset_seen, reset_unknowns;
    bit    unknown;

    avertbitloss_model dut (.*);

    always #(PERIOD_NS / 2) clk = ~clk;

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_path)) $fatal(1, "logic_tb: give +stimulus=FILE");
        if (!$value$plusargs("trace=%s", trace_path)) $fatal(1, "logic_tb: give +trace=FILE");
        stimulus = $fopen(stimulus_path, "r");
        if (stimulus == 0) $fatal(1, "logic_tb: cannot open %s", stimulus_path);
        trace = $fopen(trace_path, "w");
        if (trace == 0) $fatal(1, "logic_tb: cannot write %s", trace_path);

        // The first rows assert rst_n, so the registers start unknown and the reset must clear them
        rst_n = 1'b1;
        sleep = 1'b0;
        recal = 1'b0;
        trim = 4'd0;
        reset_seen = 0;
        reset_unknowns = 0;
        cycle = 0;

        // A row is applied at a falling edge, and the outputs after the next rising edge are
        // written at the falling edge that follows.
        @(negedge clk);
        while ($fgets(line, stimulus) != 0) begin
            fields = $sscanf(line, "%d %d %d %d", row_rst_n, row_sleep, row_recal, row_trim);
            if (fields != 4) $fatal(1, "logic_tb: row %0d of %s has %0d fields", cycle, stimulus_path, fields);
            rst_n = row_rst_n[0];
            sleep = row_sleep[0];
            recal = row_recal[0];
            trim = row_trim[3:0];
            if (!rst_n) reset_seen = 1;

            @(negedge clk);
            // Icarus gives $isunknown of a concatenation as 1, so we reduce the bits instead
            unknown = (^{ready, error, array_ok, code}) === 1'bx
                      || varray != varray || vrail != vrail || iarray_na != iarray_na;
            if (reset_seen && unknown) reset_unknowns++;
            $fdisplay(trace, "%0d %b %b %b %b %.4f", cycle, ready, error, array_ok, code, varray);
            cycle++;
        end

        $fclose(stimulus);
        $fclose(trace);
        if (!reset_seen) $fatal(1, "logic_tb: %s never asserts rst_n", stimulus_path);
        $display("cycles = %0d", cycle);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end
endmodule
