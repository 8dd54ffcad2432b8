// Self-checking testbench of the controller with a threshold model of the canaries

`timescale 1ns / 1ps

module controller_tb;

    localparam real PERIOD = 1000.0;
    localparam int SEARCH_CYCLES = 74;
    localparam int REUSE_CYCLES = 7;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       sleep = 1'b0;
    logic       recal = 1'b0;
    logic [5:0] fail;

    logic       ready, error, ldo_en, cal_en, canary_rst, canary_hold, to_rail, array_ok;
    logic [5:0] code, rail_code;
    logic       offset_ready, offset_error;
    logic [5:0] offset_code;

    int         threshold = 0;
    logic [5:0] stuck = 6'b0;
    int         passed = 0;
    int         failed = 0;
    int         reset_unknowns = 0;
    logic       monitor_on = 1'b0;

    always #(PERIOD / 2) clk = !clk;

    // Canary model: a trial below the threshold code fails every canary, and a
    // disabled comparator reads as a failure
    always_comb begin
        if (!cal_en) fail = 6'h3f;
        else         fail = ((int'(rail_code) < threshold) ? 6'h3f : 6'h00) | stuck;
    end

    controller dut (
        .clk, .rst_n, .sleep, .recal, .fail,
        .ready, .error, .code, .rail_code, .ldo_en, .cal_en,
        .canary_rst, .canary_hold, .to_rail, .array_ok
    );

    controller #(.CODE_OFFSET(2)) dut_offset (
        .clk, .rst_n, .sleep, .recal, .fail,
        .ready(offset_ready), .error(offset_error), .code(offset_code),
        .rail_code(), .ldo_en(), .cal_en(), .canary_rst(), .canary_hold(),
        .to_rail(), .array_ok()
    );

    // Checks

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0t: %s", $time, what);
        end
    endtask

    // An unknown bit makes the reduction unknown
    wire outputs_known = (^{ready, error, code, rail_code, ldo_en, cal_en,
                            canary_rst, canary_hold, to_rail, array_ok}) !== 1'bx;

    // Interface rules checked on every cycle
    logic to_rail_before = 1'b0;
    logic array_ok_before = 1'b1;
    int   rule_failures = 0;

    always @(negedge clk) begin
        if (monitor_on) begin
            if (!outputs_known) begin
                rule_failures++;
                $display("FAIL at %0t: unknown output", $time);
            end
            if (array_ok && (to_rail || to_rail_before)) begin
                rule_failures++;
                $display("FAIL at %0t: array_ok high with the array on the rail or switching back", $time);
            end
            if (to_rail && array_ok_before) begin
                rule_failures++;
                $display("FAIL at %0t: switch-over in the cycle array_ok fell", $time);
            end
            if (ready && !(to_rail && ldo_en && !cal_en && !error)) begin
                rule_failures++;
                $display("FAIL at %0t: ready without the array held at sleep bias", $time);
            end
            if (to_rail && (canary_rst || canary_hold || error)) begin
                rule_failures++;
                $display("FAIL at %0t: array on the rail during a trial or after an error", $time);
            end
        end
        to_rail_before <= to_rail;
        array_ok_before <= array_ok;
    end

    // Stimulus helpers

    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic do_reset();
        rst_n = 1'b0;
        sleep = 1'b0;
        recal = 1'b0;
        cycles(2);
        if (!outputs_known) reset_unknowns++;
        check(outputs_known, "no unknown output in reset");
        check(!ready && !error && !to_rail && !array_ok && !ldo_en && !cal_en &&
              !canary_rst && !canary_hold && code == 6'd0, "idle outputs in reset");
        rst_n = 1'b1;
        cycles(2);
        if (!outputs_known) reset_unknowns++;
        check(outputs_known, "no unknown output after reset");
        check(array_ok && !to_rail, "array_ok after reset");
    endtask

    // Raise sleep and count the clock edges after the one that samples it, up to
    // and including the one that raises ready
    task automatic sleep_until_ready(input int limit, output int count, output bit searched);
        count = 0;
        searched = 1'b0;
        sleep = 1'b1;
        @(posedge clk);
        #1;
        if (canary_rst) searched = 1'b1;
        while (!ready && !error && count < limit) begin
            @(posedge clk);
            #1;
            count++;
            if (canary_rst) searched = 1'b1;
        end
        @(negedge clk);
    endtask

    task automatic wake_and_check(input string name);
        sleep = 1'b0;
        cycles(1);
        check(!to_rail && !ready && !array_ok, {name, ": first wake cycle switches back"});
        cycles(1);
        check(!to_rail && array_ok && !ldo_en && !cal_en, {name, ": array on VDD after wake"});
    endtask

    task automatic search_case(input string name, input int fail_below, input int expected_code);
        int count;
        bit searched;
        threshold = fail_below;
        sleep_until_ready(100, count, searched);
        check(searched, {name, ": a search ran"});
        check(ready && !error, {name, ": ready without error"});
        check(count == SEARCH_CYCLES, $sformatf("%s: %0d cycles to ready, expected %0d", name, count, SEARCH_CYCLES));
        check(code == expected_code, $sformatf("%s: code %0d, expected %0d", name, code, expected_code));
        check(rail_code == code && to_rail && !array_ok, {name, ": array held on the stored code"});
        check(offset_code == ((expected_code - 2 < 1) ? 1 : expected_code - 2),
              $sformatf("%s: offset code %0d", name, offset_code));
    endtask

    task automatic error_case(input string name, input int fail_below, input logic [5:0] stuck_mask);
        int count;
        bit searched;
        threshold = fail_below;
        stuck = stuck_mask;
        sleep_until_ready(100, count, searched);
        cycles(3);
        check(error && !ready, {name, ": error raised"});
        check(!to_rail && array_ok && !ldo_en && !cal_en, {name, ": array stays on VDD with the rail off"});
        check(count == SEARCH_CYCLES - 4, $sformatf("%s: error after %0d cycles", name, count));
        sleep = 1'b0;
        cycles(2);
        check(error && !to_rail && array_ok, {name, ": error kept while awake"});
        stuck = 6'b0;
    endtask

    initial begin
        int count;
        bit searched;

        $timeformat(-9, 0, " ns", 0);
        do_reset();
        monitor_on = 1'b1;

        // Normal search, wake, and reuse of the stored code
        search_case("normal", 23, 23);
        wake_and_check("normal");
        threshold = 40;
        sleep_until_ready(20, count, searched);
        check(!searched && ready && code == 23 && count == REUSE_CYCLES,
              $sformatf("reuse: %0d cycles, code %0d, searched %0b", count, code, searched));
        wake_and_check("reuse");

        // Recalibration
        recal = 1'b1;
        cycles(1);
        recal = 1'b0;
        cycles(2);
        search_case("recal", 40, 40);
        wake_and_check("recal");

        // Edge codes
        do_reset();
        search_case("no failure", 0, 1);
        wake_and_check("no failure");
        do_reset();
        search_case("fails below 63", 63, 63);
        wake_and_check("fails below 63");
        do_reset();
        search_case("fails below 1", 1, 1);
        wake_and_check("fails below 1");
        do_reset();
        search_case("fails below 33", 33, 33);
        wake_and_check("fails below 33");

        // Failure at code 63, and a stuck comparator
        do_reset();
        error_case("fails at 63", 64, 6'b0);
        search_case("search after error", 12, 12);
        check(!error, "error cleared by a good search");
        wake_and_check("search after error");
        do_reset();
        error_case("stuck comparator", 10, 6'b001000);

        // Sleep falling mid-search leaves no code, and the next sleep searches
        do_reset();
        threshold = 30;
        sleep = 1'b1;
        cycles(37);
        sleep = 1'b0;
        cycles(1);
        check(!to_rail && array_ok && !ready && !ldo_en && !canary_rst && !canary_hold,
              "abandoned search: array on VDD, rail off");
        cycles(2);
        search_case("search after abandon", 30, 30);
        wake_and_check("search after abandon");

        // Sleep falling in the last trial stores no code either
        do_reset();
        threshold = 9;
        sleep = 1'b1;
        cycles(SEARCH_CYCLES - 4);
        sleep = 1'b0;
        cycles(2);
        check(!to_rail && array_ok && !ready && !ldo_en && code == 6'd0,
              "sleep falling in the last trial: no code stored");
        search_case("search after last-trial abandon", 9, 9);
        wake_and_check("search after last-trial abandon");

        // An abandoned recalibration also searches again
        recal = 1'b1;
        cycles(1);
        recal = 1'b0;
        sleep = 1'b1;
        cycles(20);
        sleep = 1'b0;
        cycles(3);
        search_case("recal after abandon", 45, 45);
        wake_and_check("recal after abandon");

        // Sleep falling in each finish cycle of a search, then in each of a reuse
        for (int step = 0; step < 5; step++) begin
            do_reset();
            threshold = 17;
            sleep = 1'b1;
            cycles(SEARCH_CYCLES - 3 + step);
            sleep = 1'b0;
            cycles(2);
            check(!to_rail && array_ok && !ready && !ldo_en && !cal_en,
                  $sformatf("wake in search finish cycle %0d: array on VDD", step));
            check(code == 17, $sformatf("wake in search finish cycle %0d: code stored", step));
            sleep_until_ready(20, count, searched);
            check(!searched && ready && count == REUSE_CYCLES,
                  $sformatf("wake in search finish cycle %0d: next sleep reuses the code", step));
            wake_and_check($sformatf("search finish cycle %0d", step));
        end

        for (int step = 0; step < 5; step++) begin
            sleep = 1'b1;
            cycles(REUSE_CYCLES - 3 + step);
            sleep = 1'b0;
            cycles(2);
            check(!to_rail && array_ok && !ready && !ldo_en && !cal_en,
                  $sformatf("wake in reuse finish cycle %0d: array on VDD", step));
            cycles(1);
        end

        // Reset in the middle of a hold
        sleep_until_ready(20, count, searched);
        rst_n = 1'b0;
        #1;
        check(outputs_known && !to_rail && !array_ok && !ready, "reset while held returns the array to VDD");
        if (!outputs_known) reset_unknowns++;
        sleep = 1'b0;
        cycles(2);
        rst_n = 1'b1;
        cycles(2);

        check(rule_failures == 0, $sformatf("%0d interface rule violations", rule_failures));
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
