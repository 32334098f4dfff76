// Reset release against the reference logic
`timescale 1ns / 1ps

module reset_release_compare_tb;

    localparam int RUNS = 400;
    localparam int CLOCKS = 48;

    logic clk = 1'b0, rst_n = 1'b0, cal_en = 1'b1, cmp = 1'b0;
    logic [3:0] code_ext = 4'd0;
    logic [20:0] latest, earlier;
    int failures = 0, mismatches = 0, finished = 0;
    int seed = 20261225;
    bit run_failed;

    cal_search dut (
        .clk, .rst_n, .cal_en, .code_ext, .cmp,
        .code(latest[3:0]), .done(latest[4]), .cal_ok(latest[5]), .feed_short(latest[6]), .det_en(latest[7]),
        .quiet(latest[8]), .cmp_en(latest[9]), .trk_a(latest[10]), .trk_b(latest[11]), .strobe(latest[12]),
        .swap(latest[13]), .trim(latest[19:14]), .take(latest[20])
    );

    cal_search_reference reference (
        .clk, .rst_n, .cal_en, .code_ext, .cmp,
        .code(earlier[3:0]), .done(earlier[4]), .cal_ok(earlier[5]), .feed_short(earlier[6]), .det_en(earlier[7]),
        .quiet(earlier[8]), .cmp_en(earlier[9]), .trk_a(earlier[10]), .trk_b(earlier[11]), .strobe(earlier[12]),
        .swap(earlier[13]), .trim(earlier[19:14]), .take(earlier[20])
    );

    always #25 clk = !clk;

    // Random comparator decisions, 2 ns after each strobe
    always @(posedge latest[12]) cmp <= #2 1'($urandom);

    // Compare every output each 0.5 ns from reset on
    initial begin
        #1;
        forever begin
            #0.5;
            if (latest !== earlier) begin
                run_failed = 1'b1;
                if (mismatches++ < 10)
                    $display("mismatch at %0t ns: outputs %h against %h", $time, latest, earlier);
            end
        end
    end

    initial begin
        void'($urandom(seed));
        for (int run = 0; run < RUNS; run++) begin
            run_failed = 1'b0;

            // Reset with random inputs, release at a random phase of the clock
            rst_n = 1'b0;
            code_ext = 4'($urandom);
            cmp = 1'($urandom);
            #(100 + $urandom_range(0, 49));
            rst_n = 1'b1;

            // Run one calibration and change CODE_EXT while it runs
            repeat (CLOCKS) begin
                @(posedge clk);
                if ($urandom_range(0, 3) == 0) code_ext = 4'($urandom);
            end
            #3;
            if (latest[4]) finished++;
            if (run_failed) failures++;
        end
        $display("%0d calibrations ended with DONE, %0d output mismatches", finished, mismatches);
        $display("%0d passed, %0d failed", RUNS - failures, failures);
        $finish;
    end

endmodule
