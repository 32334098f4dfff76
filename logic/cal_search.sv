// Calibration search
`timescale 1ns / 1ps

module cal_search #(
    parameter logic [3:0] START_CODE = 4'd7,
    parameter int SETTLE_CLOCKS = 7,
    parameter bit TRIM_RAISES_THRESHOLD = 1'b1,
    parameter int TONE_MARGIN_LSB = 7
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_en,
    input  logic [3:0] code_ext,
    input  logic       cmp,
    output logic [3:0] code,
    output logic       done,
    output logic       cal_ok,
    output logic       feed_short,
    output logic       det_en,
    output logic       quiet,
    output logic       cmp_en,
    output logic       trk_a,
    output logic       trk_b,
    output logic       strobe,
    output logic       swap,
    output logic [5:0] trim,
    output logic       take
);

    typedef enum logic [2:0] {IDLE, SETTLE, ACQUIRE, TONE, SEARCH, FINISHED} state_t;

    state_t state;
    logic [1:0] reset_sync, enable_sync;
    logic reset;
    logic [2:0] count;
    logic [1:0] phase;
    logic [3:0] trial, best;
    logic up, won_once, held_is_a, first_vote, tone_ok;
    logic challenger_wins, held_wins, stepping, trimming, freeze;
    logic [5:0] trim_code;
    logic [6:0] trim_margin;

    // Synchronise reset release and enable
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            reset_sync <= 2'b00;
            enable_sync <= 2'b00;
        end else begin
            reset_sync <= {reset_sync[0], 1'b1};
            enable_sync <= {enable_sync[0], cal_en};
        end
    assign reset = !reset_sync[1];

    // Read the two votes of a step; the second one has the inputs swapped
    assign challenger_wins = held_is_a ? !first_vote && cmp : first_vote && !cmp;
    assign held_wins = held_is_a ? first_vote && !cmp : !first_vote && cmp;
    assign stepping = state == TONE || state == SEARCH;
    assign trimming = state == SETTLE && count >= 3'd1 && count <= 3'd6;

    // Sequence and hill-climb
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state <= SETTLE;
            count <= '0;
            phase <= '0;
            trial <= START_CODE;
            best <= START_CODE;
            up <= 1'b1;
            won_once <= 1'b0;
            held_is_a <= 1'b1;
            first_vote <= 1'b0;
            tone_ok <= 1'b0;
            trim_code <= 6'd32;
            take <= 1'b0;
        end else if (reset) begin
            state <= SETTLE;
            count <= '0;
        end else if (!enable_sync[1]) begin
            state <= IDLE;
            take <= 1'b0;
        end else begin
            take <= 1'b0;
            case (state)
                // Leave IDLE straight into the first trim clock, so a calibration started by a rise of CAL_EN takes no more clocks than one started by reset release
                IDLE: begin
                    state <= SETTLE;
                    count <= 3'd1;
                    phase <= '0;
                    trial <= START_CODE;
                    best <= START_CODE;
                    up <= 1'b1;
                    won_once <= 1'b0;
                    held_is_a <= 1'b1;
                    tone_ok <= 1'b0;
                    trim_code <= 6'd32;
                end

                SETTLE: begin
                    count <= count + 3'd1;
                    phase <= '0;
                    trial <= START_CODE;
                    best <= START_CODE;
                    up <= 1'b1;
                    won_once <= 1'b0;
                    held_is_a <= 1'b1;
                    tone_ok <= 1'b0;

                    // Trim by successive approximation, both inputs on the live level
                    if (count == 3'd0) trim_code <= 6'd32;
                    if (trimming) begin
                        if (cmp != TRIM_RAISES_THRESHOLD) trim_code[3'd6 - count] <= 1'b0;
                        if (count != 3'd6) trim_code[3'd5 - count] <= 1'b1;
                    end
                    if (count == 3'(SETTLE_CLOCKS - 1)) begin
                        state <= ACQUIRE;
                        count <= '0;
                    end
                end

                // Hold the start level one clock after the last trim decision, and three clocks after the tone check, since the detector climbs back from its quiet level
                ACQUIRE: begin
                    count <= count + 3'd1;
                    if (count == 3'd2 && tone_ok) state <= SEARCH;
                    else if (count == 3'd0 && !tone_ok) state <= TONE;
                end

                TONE, SEARCH: begin
                    phase <= phase == 2'd2 ? 2'd0 : phase + 2'd1;
                    if (phase == 2'd1) first_vote <= cmp;
                    if (phase == 2'd2) begin
                        if (state == TONE) begin
                            // Start level on A against the quiet level on B
                            tone_ok <= held_wins;
                            count <= '0;
                            if (held_wins) state <= ACQUIRE;
                            else state <= FINISHED;
                            trial <= START_CODE + 4'd1;
                        end else if (challenger_wins) begin
                            best <= trial;
                            held_is_a <= !held_is_a;
                            take <= 1'b1;
                            won_once <= 1'b1;
                            if (up && trial != 4'd15) trial <= trial + 4'd1;
                            else if (!up && trial != 4'd0) trial <= trial - 4'd1;
                            else state <= FINISHED;
                        end else if (up && !won_once && best != 4'd0) begin
                            up <= 1'b0;
                            trial <= best - 4'd1;
                        end else begin
                            state <= FINISHED;
                        end
                    end
                end

                default: ;
            endcase
        end

    // Freeze the tracking capacitor from the falling edge 75 ns into a step
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) freeze <= 1'b0;
        else freeze <= stepping && phase != 2'd0 || state == ACQUIRE && count == (tone_ok ? 3'd2 : 3'd0);

    // Outputs
    // Both branches follow the detector, which is held at 0 V while it is off, so no hold node floats in receive
    assign trk_a = state == SETTLE || state == ACQUIRE && !freeze || state == IDLE || !det_en
                   || stepping && !held_is_a && !(freeze && phase != 2'd0);
    assign trk_b = state == SETTLE || state == ACQUIRE || state == IDLE || !det_en
                   || stepping && held_is_a && !(freeze && phase != 2'd0);
    assign strobe = (stepping && phase != 2'd0 || trimming) && !clk;
    assign swap = stepping && phase == 2'd2;
    // Short the gate feed in reset only, before the tone: with the tone on, the switch rectifies it and pulls the gate down
    assign feed_short = !rst_n;
    // Enable detector and comparator from the first synchroniser stage after a rise of CAL_EN, since their bias starts from 0 V
    assign det_en = state == IDLE ? enable_sync[0] : state != FINISHED;
    assign cmp_en = det_en;
    assign quiet = state == TONE;
    assign done = state == FINISHED;
    assign cal_ok = state == FINISHED && tone_ok;
    // Every unit on until the first settle clock, or for the last synchroniser clock before IDLE is left, so each off node starts at the DC potential of S
    assign code = state == IDLE ? (enable_sync[1] ? 4'd15 : code_ext) : state == SEARCH ? trial
                  : state == SETTLE && count == 3'd0 ? 4'd15 : best;

    // Demand a clear win in the tone check: move the threshold against the start level by seven codes, at least six trim steps since codes 31 and 32 are equal, and no fewer millivolts than four steps of the 5-bit trim
    assign trim_margin = TRIM_RAISES_THRESHOLD ? {1'b0, trim_code} + 7'(TONE_MARGIN_LSB)
                                               : {1'b0, trim_code} - 7'(TONE_MARGIN_LSB);
    assign trim = state != TONE ? trim_code
                  : trim_margin[6] ? (TRIM_RAISES_THRESHOLD ? 6'd63 : 6'd0) : trim_margin[5:0];

endmodule
