// Calibration search, d_cosim wrapper
`timescale 1ns / 1ps

module cal_search_cosim (
    input  logic [7:0]  inputs,
    output logic [20:0] outputs
);

    cal_search search (
        .clk(inputs[0]), .rst_n(inputs[1]), .cal_en(inputs[2]), .code_ext(inputs[6:3]), .cmp(inputs[7]),
        .code(outputs[3:0]), .done(outputs[4]), .cal_ok(outputs[5]), .feed_short(outputs[6]),
        .det_en(outputs[7]), .quiet(outputs[8]), .cmp_en(outputs[9]), .trk_a(outputs[10]),
        .trk_b(outputs[11]), .strobe(outputs[12]), .swap(outputs[13]), .trim(outputs[19:14]),
        .take(outputs[20])
    );

endmodule
