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
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic        cnt_clk,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [3:0]  band,
    output logic [9:0]  dac,
    output logic [4:0]  gain,
    output logic [1:0]  nsel,
    output logic        mute,
    output logic [1:0]  trim_test,
    output logic        locked,
    output logic        cal_fail
);

    logic [1:0] reset_sync;
    logic       reset_n;
    logic       track;
    logic [9:0] dac_preset;
    logic       armed;
    logic       decision;
    logic       decision_valid;
    logic [9:0] track_code;

    // reset release on ref
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    regs registers (
        .clk      (clk),
        .rst_n    (reset_n),
        .psel     (psel),
        .penable  (penable),
        .pwrite   (pwrite),
        .paddr    (paddr),
        .pwdata   (pwdata),
        .prdata   (prdata),
        .locked   (locked),
        .cal_fail (cal_fail),
        .dac_code (dac),
        .track    (track),
        .band     (band),
        .dac      (dac_preset),
        .gain     (gain),
        .nsel     (nsel)
    );

    // The decision taken on the rising edge that enters the track state
    // covers a muted period, so capture starts one edge later.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            armed <= 1'b0;
        else
            armed <= track;
    end

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            decision       <= 1'b0;
            decision_valid <= 1'b0;
        end else begin
            decision_valid <= armed;
            if (armed)
                decision <= cmp;
        end
    end

    // integral path
    accumulator integral (
        .clk    (clk),
        .rst_n  (reset_n),
        .load   (!track),
        .preset (dac_preset),
        .step   (decision_valid),
        .up     (decision),
        .code   (track_code)
    );

    // outputs
    assign dac       = track ? track_code : dac_preset;
    assign mute      = !track;
    assign trim_test = 2'b00;
    assign locked    = 1'b0;
    assign cal_fail  = 1'b0;

endmodule
