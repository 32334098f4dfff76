// Reset test of the calibration search
`timescale 1ns / 1ps

module reset_tb;

    localparam int CLOCK_MODES = 5, BIT_VALUES = 4, CODE_VALUES = 5;
    localparam int CASES = CLOCK_MODES * BIT_VALUES * BIT_VALUES * CODE_VALUES;

    logic clk = 1'b0, rst_n = 1'bx, defined = 1'b0, cmp_defined = 1'b0, cal_en_defined = 1'b1;
    logic [15:0] lfsr = 16'hace1;
    logic checking = 1'b0, tick = 1'b0;
    int unknown_bits = 0, checks = 0;

    always #25 clk = !clk;

    // Defined comparator decisions once the inputs are defined
    always #7 begin
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        cmp_defined = lfsr[0];
    end

    function automatic logic bit_value(input int index);
        case (index)
            0: return 1'b0;
            1: return 1'b1;
            2: return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    function automatic logic [3:0] code_value(input int index);
        case (index)
            0: return 4'b0000;
            1: return 4'b1111;
            2: return 4'bxxxx;
            3: return 4'bzzzz;
            default: return 4'b1x0z;
        endcase
    endfunction

    // One instance per combination of clock behaviour, CAL_EN, CMP and CODE_EXT while reset is asserted
    for (genvar index = 0; index < CASES; index++) begin : cases
        localparam int CLOCK_MODE = index % CLOCK_MODES;
        localparam int ENABLE = index / CLOCK_MODES % BIT_VALUES;
        localparam int COMPARE = index / (CLOCK_MODES * BIT_VALUES) % BIT_VALUES;
        localparam int CODE = index / (CLOCK_MODES * BIT_VALUES * BIT_VALUES);

        logic case_clk, case_cal_en, case_cmp;
        logic [3:0] case_code_ext, code;
        logic [5:0] trim;
        logic done, cal_ok, feed_short, det_en, quiet, cmp_en, trk_a, trk_b, strobe, swap, take;
        logic [20:0] outputs, ever_unknown = '0;

        assign case_clk = defined || CLOCK_MODE == 4 ? clk : bit_value(CLOCK_MODE);
        assign case_cal_en = defined ? cal_en_defined : bit_value(ENABLE);
        assign case_cmp = defined ? cmp_defined : bit_value(COMPARE);
        assign case_code_ext = defined ? 4'd3 : code_value(CODE);

        cal_search dut (
            .clk(case_clk), .rst_n, .cal_en(case_cal_en), .code_ext(case_code_ext), .cmp(case_cmp),
            .code, .done, .cal_ok, .feed_short, .det_en, .quiet, .cmp_en, .trk_a, .trk_b, .strobe, .swap, .trim, .take
        );

        assign outputs = {take, trim, swap, strobe, trk_b, trk_a, cmp_en, quiet, det_en, feed_short, cal_ok, done, code};

        always @(tick) begin
            if ($isunknown(outputs))
                for (int b = 0; b < 21; b++)
                    if ($isunknown(outputs[b]) && !ever_unknown[b]) begin
                        ever_unknown[b] = 1'b1;
                        unknown_bits++;
                        if (unknown_bits <= 20) $display("unknown output bit %0d of case %0d at %0t", b, index, $time);
                    end
            checks++;
        end
    end

    // Check every output bit of every instance 5 ns apart, ten times a clock, from reset on
    always #5 if (checking) tick = !tick;

    initial begin
        $timeformat(-9, 0, " ns", 8);

        // Power up with reset unknown, then assert it with every input combination
        #20 rst_n = 1'b0;
        $display("reset asserted with %0d input combinations", CASES);
        #1 checking = 1'b1;
        #280;

        // Define the inputs and release reset between clock edges
        defined = 1'b1;
        #40 rst_n = 1'b1;
        $display("reset released at %0t with CAL_EN high", $time);
        repeat (45) @(posedge clk);

        // Drop CAL_EN, then raise it again for a second calibration
        cal_en_defined = 1'b0;
        repeat (5) @(posedge clk);
        #10 cal_en_defined = 1'b1;
        $display("CAL_EN raised again at %0t", $time);
        repeat (45) @(posedge clk);

        checking = 1'b0;
        $display("reset_unknowns %0d cases %0d checks %0d", unknown_bits, CASES, checks);
        $finish;
    end

endmodule
