// Calibration enable testbench
`timescale 1ns / 1ps

module cal_enable_tb;

    logic clk = 1'b0, rst_n = 1'b0, cal_en = 1'b0, cmp = 1'b0;
    logic [3:0] code_ext = 4'd3;
    logic [3:0] code;
    logic [5:0] trim;
    logic done, cal_ok, feed_short, det_en, quiet, cmp_en, trk_a, trk_b, strobe, swap, take;
    real level_a = 0.0, level_b = 0.0, tone = 1.0;
    int failures = 0;
    int peak = 9;
    int longest[2] = '{15, 0};

    cal_search dut (.*);

    always #25 clk = !clk;

    // Detector level of a code: a peak near the S11 minimum, quiet level without tone
    function automatic real level(input logic [3:0] c);
        return quiet ? 0.300 : 0.300 + tone * (0.060 - 0.0008 * (int'(c) - peak) * (int'(c) - peak));
    endfunction

    // Hold capacitors and a comparator that resolves 2 ns after its strobe
    always @(posedge clk or negedge clk or code or quiet or trk_a or trk_b) begin
        #0.1;
        if (trk_a) level_a = level(code);
        if (trk_b) level_b = level(code);
    end
    always @(posedge strobe) cmp <= #2 swap ? level_b > level_a : level_a > level_b;

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL at %0t ns: %s (code %0d done %b cal_ok %b)", $time, what, code, done, cal_ok);
        end else $display("pass: %s", what);
    endtask

    task automatic run_clocks(input int count);
        repeat (count) @(posedge clk);
        #1;
    endtask

    initial begin
        // Enable tied high through reset release
        cal_en = 1'b1;
        #110 rst_n = 1'b1;
        run_clocks(40);
        check(done && cal_ok, "enable high at reset release calibrates within 40 clocks");
        check(code == 4'(peak), "search ends on the detector peak");

        // Fall aborts and hands the bank to CODE_EXT
        cal_en = 1'b0;
        run_clocks(3);
        check(!done && !cal_ok && code == code_ext, "fall clears DONE and CAL_OK and selects CODE_EXT");

        // Later rise runs the whole sequence again
        peak = 5;
        cal_en = 1'b1;
        run_clocks(42);
        check(done && cal_ok && code == 4'(peak), "later rise calibrates again, downward");

        // Fall in the middle of the search
        cal_en = 1'b0;
        run_clocks(3);
        cal_en = 1'b1;
        run_clocks(20);
        cal_en = 1'b0;
        run_clocks(3);
        check(!done && code == code_ext, "fall during the search aborts it");

        // No tone: stored typical code with CAL_OK low
        tone = 0.0;
        cal_en = 1'b1;
        run_clocks(42);
        check(done && !cal_ok && code == 4'd7, "no tone gives DONE, CAL_OK low and the typical code");

        // Longest searches, all the way up and all the way down
        tone = 1.0;
        foreach (longest[i]) begin
            peak = longest[i];
            rst_n = 1'b0;
            run_clocks(2);
            #34 rst_n = 1'b1;
            run_clocks(40);
            check(done && cal_ok && code == 4'(peak), $sformatf("search to code %0d ends within 40 clocks", peak));
        end

        // Longest searches from a rise of CAL_EN, raised 10 ns after a rising clock edge
        foreach (longest[i]) begin
            peak = longest[i];
            cal_en = 1'b0;
            run_clocks(3);
            #9 cal_en = 1'b1;
            run_clocks(40);
            check(done && cal_ok && code == 4'(peak), $sformatf("search to code %0d from a rise of CAL_EN ends within 40 clocks", peak));
        end

        $display("%0d passed, %0d failed", 10 - failures, failures);
        $finish;
    end

endmodule
