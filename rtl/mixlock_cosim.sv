`timescale 1ns/1ps

module mixlock_cosim (
    input  logic [24:0]  stimulus,
    output logic [25:0]  response_0,
    output logic [25:0]  response_1,
    output logic [25:0]  response_2,
    output logic [25:0]  response_3,
    output logic [25:0]  response_4,
    output logic [25:0]  response_5
);

    logic        ref_clk;
    logic        rst_n;
    logic        cmp;
    logic [3:0]  preset_band;
    logic [10:0] preset_dac;
    logic [4:0]  preset_gain;
    logic [1:0]  preset_nsel;

    logic [1:0]  reset_sync;
    logic [3:0]  phase;
    logic [2:0]  write_index;
    logic        psel;
    logic        penable;
    logic [3:0]  paddr;
    logic [15:0] pwdata;

    logic [3:0]  band;
    logic [5:0]  dac_coarse;
    logic [5:0]  dac_coarse_b;
    logic [63:0] dac_track;
    logic [63:0] dac_track_b;
    logic [4:0]  gain;
    logic [1:0]  nsel;
    logic        mute;
    logic [1:0]  trim_test;
    logic        tracking;
    logic        decision;
    logic [5:0]  preset_coarse;
    logic [6:0]  preset_track;
    logic [63:0] preset_cells;
    logic [150:0] codes;

    // input vector, d_cosim port 0 is the top bit
    assign {ref_clk, rst_n, cmp, preset_band, preset_dac, preset_gain, preset_nsel} = stimulus;

    // preset writes after reset: band, dac, gain, nsel, then control
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            phase <= 4'd0;
        else if (reset_sync[1] && phase != 4'd10)
            phase <= phase + 4'd1;
    end

    assign write_index = phase[3:1];
    assign psel        = reset_sync[1] && phase != 4'd10;
    assign penable     = phase[0];

    always_comb begin
        case (write_index)
            3'd0:    begin paddr = 4'h1; pwdata = {12'd0, preset_band}; end
            3'd1:    begin paddr = 4'h2; pwdata = {5'd0, preset_dac};   end
            3'd2:    begin paddr = 4'h3; pwdata = {11'd0, preset_gain}; end
            3'd3:    begin paddr = 4'h4; pwdata = {14'd0, preset_nsel}; end
            default: begin paddr = 4'h0; pwdata = 16'h0005;             end
        endcase
    end

    /* verilator lint_off PINCONNECTEMPTY */
    mixlock_ctrl control (
        .clk          (ref_clk),
        .rst_n        (rst_n),
        .psel         (psel),
        .penable      (penable),
        .pwrite       (1'b1),
        .paddr        (paddr),
        .pwdata       (pwdata),
        .prdata       (),
        .cmp          (cmp),
        .cnt_clk      (1'b0),
        .band         (band),
        .dac_coarse   (dac_coarse),
        .dac_coarse_b (dac_coarse_b),
        .dac_track    (dac_track),
        .dac_track_b  (dac_track_b),
        .gain         (gain),
        .nsel         (nsel),
        .mute         (mute),
        .trim_test    (trim_test),
        .locked       (),
        .cal_fail     ()
    );
    /* verilator lint_on PINCONNECTEMPTY */

    assign tracking = control.track;
    assign decision = control.decision;

    // preset lines, split as on a load
    assign preset_coarse = (preset_dac < 11'd16) ? 6'd0 : 6'((preset_dac - 11'd16) >> 5);
    assign preset_track  = 7'(preset_dac - {preset_coarse, 5'd0});

    always_comb
        for (int index = 0; index < 64; index++)
            preset_cells[index] = preset_track > 7'(index);

    // the presets drive the codes until the writes are done, so the ring runs at
    // its preset frequency from time zero; the registers hold the same values after
    always_comb begin
        if (tracking)
            codes = {band, dac_coarse, dac_coarse_b, dac_track, dac_track_b, gain, nsel};
        else
            codes = {preset_band, preset_coarse, ~preset_coarse, preset_cells, ~preset_cells, preset_gain,
                     preset_nsel};
    end

    // Output vector, d_cosim port 0 is the top bit. The co-simulation shim
    // reads each port's bits through a mask of type int, so the vector is cut
    // into words of 26 bits, which vlnggen lists in the order declared.
    assign {response_0, response_1, response_2, response_3, response_4, response_5} =
        {codes, mute, trim_test, tracking, decision};

endmodule
