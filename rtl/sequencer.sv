`timescale 1ns/1ps

module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        track_next,
    input  logic        calibrate,
    input  logic [1:0]  nsel_register,
    input  logic        count_busy,
    input  logic        count_done,
    input  logic [12:0] count,
    output logic        count_start,
    output logic        count_abort,
    output logic [1:0]  count_window,
    output logic [3:0]  state,
    output logic [3:0]  state_next,
    output logic [3:0]  band,
    output logic [10:0] dac,
    output logic [4:0]  gain,
    output logic [1:0]  nsel,
    output logic [1:0]  trim_test,
    output logic        cal_fail,
    output logic [3:0]  result_band,
    output logic [4:0]  result_gain
);

    localparam logic [3:0] IDLE        = 4'd0;
    localparam logic [3:0] STARTUP     = 4'd1;
    localparam logic [3:0] BAND        = 4'd2;
    localparam logic [3:0] NEIGHBOUR   = 4'd3;
    localparam logic [3:0] PRESET_LOW  = 4'd4;
    localparam logic [3:0] PRESET_HIGH = 4'd5;
    localparam logic [3:0] INTERPOLATE = 4'd6;
    localparam logic [3:0] TRIM_PLUS   = 4'd7;
    localparam logic [3:0] TRIM_MINUS  = 4'd8;
    localparam logic [3:0] TRIM_CODE   = 4'd9;
    localparam logic [3:0] FINAL       = 4'd10;
    localparam logic [3:0] CORRECT     = 4'd11;
    localparam logic [3:0] CLOSE       = 4'd12;
    localparam logic [3:0] LOCK        = 4'd13;
    localparam logic [3:0] FAIL        = 4'd14;
    localparam logic [3:0] TRACK       = 4'd15;

    localparam logic [1:0] W32  = 2'd0;
    localparam logic [1:0] W64  = 2'd1;
    localparam logic [1:0] W128 = 2'd2;
    localparam logic [1:0] W256 = 2'd3;

    localparam logic [1:0] TEST_OFF   = 2'b00;
    localparam logic [1:0] TEST_PLUS  = 2'b01;
    localparam logic [1:0] TEST_MINUS = 2'b10;

    logic        start_pending;
    logic [5:0]  timer;
    logic [1:0]  bit_index;
    logic        requested;
    logic [3:0]  candidate_band;
    logic [12:0] candidate_count;
    logic [12:0] count_low;
    logic [12:0] count_high;
    logic [12:0] count_plus;
    logic        below;
    logic        second_count;

    logic        counting;
    logic [12:0] target;
    logic [13:0] error;
    logic [12:0] distance;
    logic [13:0] candidate_error;
    logic [12:0] candidate_distance;
    logic [13:0] slope;
    logic [13:0] residual;
    logic        residual_below;
    logic [12:0] residual_size;
    logic [3:0]  bit_mask;

    logic        divide_start;
    logic [23:0] dividend;
    logic [12:0] divisor;
    logic        divide_done;
    logic [23:0] quotient;
    logic [23:0] rounded;
    logic [10:0] rounded_code;

    logic        trim_start;
    logic signed [13:0] difference;
    logic        trim_done;
    logic [4:0]  trim_code;

    logic [3:0]  band_next;
    logic [10:0] dac_next;
    logic [4:0]  gain_next;
    logic [1:0]  trim_next;
    logic [1:0]  nsel_next;
    logic [5:0]  timer_next;
    logic [1:0]  bit_index_next;
    logic        cal_fail_next;
    logic [3:0]  candidate_band_next;
    logic [12:0] candidate_count_next;
    logic [12:0] count_low_next;
    logic [12:0] count_high_next;
    logic [12:0] count_plus_next;
    logic        below_next;
    logic        second_count_next;
    logic [3:0]  result_band_next;
    logic [4:0]  result_gain_next;
    logic [10:0] corrected;

    logic        datapath_enable;
    logic        datapath_clk;

    // count windows and targets, N * W / 4 = (4 + nsel) * W
    always_comb begin
        case (state)
            BAND, NEIGHBOUR:         count_window = W32;
            PRESET_LOW, PRESET_HIGH: count_window = W128;
            TRIM_PLUS, TRIM_MINUS,
            FINAL:                   count_window = W256;
            default:                 count_window = W64;
        endcase
    end

    assign target = ({11'd0, nsel} + 13'd4) << (5 + count_window);

    assign counting = (state == BAND) || (state == NEIGHBOUR) || (state == PRESET_LOW)
                   || (state == PRESET_HIGH) || (state == TRIM_PLUS) || (state == TRIM_MINUS)
                   || (state == FINAL) || (state == LOCK) || (state == TRACK);

    assign count_start = counting && !requested && !count_busy && (state_next == state);

    assign error              = {1'b0, count} - {1'b0, target};
    assign distance           = error[13] ? 13'(-error) : error[12:0];
    assign candidate_error    = {1'b0, candidate_count} - {1'b0, target};
    assign candidate_distance = candidate_error[13] ? 13'(-candidate_error) : candidate_error[12:0];
    assign bit_mask           = 4'd1 << bit_index;

    // shared arithmetic
    assign slope    = (state == PRESET_HIGH) ? {1'b0, count} - {1'b0, count_low}
                                             : {1'b0, count_high} - {1'b0, count_low};
    assign residual = {1'b0, target} - {1'b0, count};
    assign divisor  = slope[12:0];

    assign residual_below = residual[13];
    assign residual_size  = residual[13] ? 13'(-residual) : residual[12:0];

    always_comb begin
        if (state == PRESET_HIGH) begin
            // |T - low| * 1024 / slope, one bit more for rounding
            if (target < count_low)
                dividend = {count_low - target, 11'd0};
            else
                dividend = {target - count_low, 11'd0};
        end else begin
            // the slope was measured over 128 cycles, the residual over 256
            dividend = {1'b0, residual_size, 10'd0};
        end
    end

    assign divide_start = count_done && !slope[13] && (slope != 14'd0)
                       && ((state == PRESET_HIGH) || (state == FINAL))
                       && (state_next == INTERPOLATE || state_next == CORRECT);
    assign rounded      = (quotient >> 1) + {23'd0, quotient[0]};
    assign rounded_code = rounded[10:0];

    divider division (
        .clk      (datapath_clk),
        .rst_n    (rst_n),
        .start    (divide_start),
        .dividend (dividend),
        .divisor  (divisor),
        .done     (divide_done),
        .quotient (quotient)
    );

    assign difference = 14'({1'b0, count_plus} - {1'b0, count});
    assign trim_start = count_done && (state == TRIM_MINUS) && (state_next == TRIM_CODE);

    gain_trim trim (
        .clk        (datapath_clk),
        .rst_n      (rst_n),
        .start      (trim_start),
        .nsel       (nsel),
        .difference (difference),
        .done       (trim_done),
        .code       (trim_code)
    );

    // corrected code, clamped to the DAC range
    always_comb begin
        if (below) begin
            if (rounded > {13'd0, dac})
                corrected = 11'd0;
            else
                corrected = dac - rounded_code;
        end else begin
            if (rounded > 24'd2047 - {13'd0, dac})
                corrected = 11'd2047;
            else
                corrected = dac + rounded_code;
        end
    end

    // next state
    always_comb begin
        state_next           = state;
        band_next            = band;
        dac_next             = dac;
        gain_next            = gain;
        trim_next            = trim_test;
        nsel_next            = nsel;
        timer_next           = timer;
        bit_index_next       = bit_index;
        cal_fail_next        = cal_fail;
        candidate_band_next  = candidate_band;
        candidate_count_next = candidate_count;
        count_low_next       = count_low;
        count_high_next      = count_high;
        count_plus_next      = count_plus;
        below_next           = below;
        second_count_next    = second_count;
        result_band_next     = result_band;
        result_gain_next     = result_gain;

        if (track_next) begin
            state_next = TRACK;
            trim_next  = TEST_OFF;
        end else if (calibrate || start_pending) begin
            state_next        = STARTUP;
            band_next         = 4'd8;
            dac_next          = 11'd1024;
            gain_next         = 5'd16;
            trim_next         = TEST_OFF;
            timer_next        = '0;
            cal_fail_next     = 1'b0;
            second_count_next = 1'b0;
        end else begin
            case (state)
                TRACK: state_next = IDLE;

                STARTUP: begin
                    timer_next = timer + 6'd1;
                    if (timer == 6'd63) begin
                        state_next     = BAND;
                        nsel_next      = nsel_register;
                        bit_index_next = 2'd3;
                    end
                end

                // binary search, bit kept while the ring counts above target
                BAND: if (count_done) begin
                    if (bit_index != 2'd0) begin
                        band_next      = ((count > target) ? band : (band & ~bit_mask))
                                       | (bit_mask >> 1);
                        bit_index_next = bit_index - 2'd1;
                    end else begin
                        candidate_band_next  = band;
                        candidate_count_next = count;
                        if (count <= target) begin
                            state_next = NEIGHBOUR;
                            band_next  = band - 4'd1;
                        end else if (band != 4'd15) begin
                            state_next = NEIGHBOUR;
                            band_next  = band + 4'd1;
                        end else begin
                            state_next = PRESET_LOW;
                            dac_next   = 11'd512;
                        end
                    end
                end

                NEIGHBOUR: if (count_done) begin
                    if (distance >= candidate_distance)
                        band_next = candidate_band;
                    state_next = PRESET_LOW;
                    dac_next   = 11'd512;
                end

                PRESET_LOW: if (count_done) begin
                    count_low_next = count;
                    state_next     = PRESET_HIGH;
                    dac_next       = 11'd1536;
                end

                PRESET_HIGH: if (count_done) begin
                    count_high_next = count;
                    below_next      = target < count_low;
                    if (count > count_low)
                        state_next = INTERPOLATE;
                    else begin
                        state_next    = FAIL;
                        cal_fail_next = 1'b1;
                    end
                end

                // 512 -/+ round((T - low) * 1024 / slope), or no band reaches
                INTERPOLATE: if (divide_done) begin
                    if ((below && rounded > 24'd512) || (!below && rounded > 24'd1535)) begin
                        state_next    = FAIL;
                        cal_fail_next = 1'b1;
                    end else begin
                        dac_next   = below ? 11'd512 - rounded_code : 11'd512 + rounded_code;
                        trim_next  = TEST_PLUS;
                        state_next = TRIM_PLUS;
                    end
                end

                TRIM_PLUS: if (count_done) begin
                    count_plus_next = count;
                    trim_next       = TEST_MINUS;
                    state_next      = TRIM_MINUS;
                end

                TRIM_MINUS: if (count_done) begin
                    trim_next  = TEST_OFF;
                    state_next = TRIM_CODE;
                end

                TRIM_CODE: if (trim_done) begin
                    gain_next  = trim_code;
                    state_next = FINAL;
                end

                FINAL: if (count_done) begin
                    below_next = residual_below;
                    state_next = CORRECT;
                end

                // a second count and correction, because on the curved ring
                // the chord slope leaves the first correction past the target
                CORRECT: if (divide_done) begin
                    dac_next = corrected;
                    if (second_count)
                        state_next = CLOSE;
                    else begin
                        second_count_next = 1'b1;
                        state_next        = FINAL;
                    end
                end

                CLOSE: begin
                    result_band_next = band;
                    result_gain_next = gain;
                    state_next       = LOCK;
                end

                default: ;
            endcase
        end
    end

    assign count_abort = (state_next != state)
                      && (state_next == TRACK || state_next == IDLE || state_next == STARTUP);

    // Calibration registers stop outside states 1 to 12 unless a write or the
    // start after reset is about to load them. A division or gain search cut
    // short by a track write resumes with the next calibration and ends within
    // its 64-cycle start-up, before any state reads it.
    assign datapath_enable = ((state != IDLE) && (state < LOCK)) || calibrate || start_pending
                          || (track_next && (trim_test != TEST_OFF));

    clock_gate datapath_gate (
        .clk       (clk),
        .enable    (datapath_enable),
        .gated_clk (datapath_clk)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_pending <= 1'b1;
            state         <= IDLE;
            requested     <= 1'b0;
        end else begin
            start_pending <= 1'b0;
            state         <= state_next;

            if (state_next != state || count_done)
                requested <= 1'b0;
            else if (count_start)
                requested <= 1'b1;
        end
    end

    always_ff @(posedge datapath_clk or negedge rst_n) begin
        if (!rst_n) begin
            band            <= 4'd8;
            dac             <= 11'd1024;
            gain            <= 5'd16;
            trim_test       <= TEST_OFF;
            nsel            <= 2'd2;
            timer           <= '0;
            bit_index       <= '0;
            cal_fail        <= 1'b0;
            candidate_band  <= '0;
            candidate_count <= '0;
            count_low       <= '0;
            count_high      <= '0;
            count_plus      <= '0;
            below           <= 1'b0;
            second_count    <= 1'b0;
            result_band     <= '0;
            result_gain     <= '0;
        end else begin
            band            <= band_next;
            dac             <= dac_next;
            gain            <= gain_next;
            trim_test       <= trim_next;
            nsel            <= nsel_next;
            timer           <= timer_next;
            bit_index       <= bit_index_next;
            cal_fail        <= cal_fail_next;
            candidate_band  <= candidate_band_next;
            candidate_count <= candidate_count_next;
            count_low       <= count_low_next;
            count_high      <= count_high_next;
            count_plus      <= count_plus_next;
            below           <= below_next;
            second_count    <= second_count_next;
            result_band     <= result_band_next;
            result_gain     <= result_gain_next;
        end
    end

endmodule
