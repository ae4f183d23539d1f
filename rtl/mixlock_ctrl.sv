`timescale 1ns/1ps

module mixlock_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [3:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    input  logic        cmp,
    input  logic        cnt_clk,
    output logic [3:0]  band,
    output logic [5:0]  dac_coarse,
    output logic [5:0]  dac_coarse_b,
    output logic [63:0] dac_track,
    output logic [63:0] dac_track_b,
    output logic [4:0]  gain,
    output logic [1:0]  nsel,
    output logic        mute,
    output logic [1:0]  trim_test,
    output logic        locked,
    output logic        cal_fail
);

    localparam logic [3:0] IDLE  = 4'd0;
    localparam logic [3:0] CLOSE = 4'd12;
    localparam logic [3:0] LOCK  = 4'd13;
    localparam logic [3:0] TRACK = 4'd15;

    logic [1:0]  reset_sync;
    logic        reset_n;

    // read by the co-simulation wrapper
    /* verilator lint_off UNUSEDSIGNAL */
    logic        track;
    /* verilator lint_on UNUSEDSIGNAL */
    logic        track_next;
    logic        calibrate;
    logic        fine_step;
    logic [3:0]  band_register;
    logic [10:0] dac_register;
    logic [4:0]  gain_register;
    logic [1:0]  nsel_register;

    logic [3:0]  state;
    logic [3:0]  state_next;
    logic [3:0]  sequence_band;
    logic [10:0] sequence_dac;
    logic [4:0]  sequence_gain;
    logic [1:0]  sequence_nsel;
    logic [3:0]  result_band;
    logic [4:0]  result_gain;
    logic        busy;

    logic        count_start;
    logic        count_abort;
    logic [1:0]  count_window;
    logic        count_busy;
    logic        count_done;
    logic [12:0] count;

    logic        closed;
    logic        closed_next;
    logic        use_registers;
    logic        use_registers_next;
    logic        armed;
    logic        decision;
    logic        load;
    logic [10:0] code;
    logic [10:0] code_if_up;
    logic [10:0] code_if_down;
    logic        at_end;
    logic        loss;
    logic [12:0] lock_target;

    // reset release on ref
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    regs registers (
        .clk         (clk),
        .rst_n       (reset_n),
        .psel        (psel),
        .penable     (penable),
        .pwrite      (pwrite),
        .paddr       (paddr),
        .pwdata      (pwdata),
        .prdata      (prdata),
        .locked      (locked),
        .cal_fail    (cal_fail),
        .busy        (busy),
        .loss        (loss),
        .state       (state),
        .dac_code    (code),
        .result_band (result_band),
        .result_gain (result_gain),
        .count       (count),
        .track       (track),
        .track_next  (track_next),
        .calibrate   (calibrate),
        .fine_step   (fine_step),
        .band        (band_register),
        .dac         (dac_register),
        .gain        (gain_register),
        .nsel        (nsel_register)
    );

    sequencer calibration (
        .clk           (clk),
        .rst_n         (reset_n),
        .track_next    (track_next),
        .calibrate     (calibrate),
        .nsel_register (nsel_register),
        .count_busy    (count_busy),
        .count_done    (count_done),
        .count         (count),
        .count_start   (count_start),
        .count_abort   (count_abort),
        .count_window  (count_window),
        .state         (state),
        .state_next    (state_next),
        .band          (sequence_band),
        .dac           (sequence_dac),
        .gain          (sequence_gain),
        .nsel          (sequence_nsel),
        .trim_test     (trim_test),
        .cal_fail      (cal_fail),
        .result_band   (result_band),
        .result_gain   (result_gain)
    );

    freq_counter counter (
        .clk     (clk),
        .rst_n   (reset_n),
        .cnt_clk (cnt_clk),
        .start   (count_start),
        .abort   (count_abort),
        .window  (count_window),
        .busy    (count_busy),
        .done    (count_done),
        .count   (count)
    );

    // code sources
    assign closed             = (state == LOCK) || (state == TRACK);
    assign closed_next        = (state_next == LOCK) || (state_next == TRACK);
    assign use_registers      = (state == IDLE) || (state == TRACK);
    assign use_registers_next = (state_next == IDLE) || (state_next == TRACK);
    assign busy               = (state != IDLE) && (state <= CLOSE);

    assign band = use_registers ? band_register : sequence_band;
    assign gain = use_registers ? gain_register : sequence_gain;
    assign nsel = use_registers ? nsel_register : sequence_nsel;
    assign mute = !closed;

    // The decision taken on the rising edge that closes the loop covers a
    // muted period, so capture starts one edge later.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            armed <= 1'b0;
        else
            armed <= closed;
    end

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n)
            decision <= 1'b0;
        else if (armed)
            decision <= cmp;
    end

    // integral path, loaded on the edge that closes or opens the loop
    assign load = !(closed && closed_next);

    accumulator integral (
        .clk          (clk),
        .rst_n        (reset_n),
        .load         (load),
        .preset       (use_registers_next ? dac_register : sequence_dac),
        .fine_step    (fine_step),
        .step         (armed),
        .up           (decision),
        .code         (code),
        .code_if_up   (code_if_up),
        .code_if_down (code_if_down),
        .at_end       (at_end)
    );

    dac_lines lines (
        .clk          (clk),
        .load         (load),
        .up           (decision),
        .code_if_up   (code_if_up),
        .code_if_down (code_if_down),
        .coarse       (dac_coarse),
        .coarse_b     (dac_coarse_b),
        .track        (dac_track),
        .track_b      (dac_track_b)
    );

    // lock windows of 64 cycles
    assign lock_target = ({11'd0, nsel} + 13'd4) << 6;

    lock_detect lock (
        .clk        (clk),
        .rst_n      (reset_n),
        .active     (closed),
        .clear      (count_abort),
        .count_done (count_done),
        .count      (count),
        .target     (lock_target),
        .at_end     (at_end),
        .locked     (locked),
        .loss       (loss)
    );

endmodule
