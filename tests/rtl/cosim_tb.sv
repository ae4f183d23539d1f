`timescale 1ns/1ps

module cosim_tb;

    logic         ref_clk = 1'b0;
    logic         rst_n = 1'b0;
    logic         cmp = 1'b0;
    logic [3:0]   preset_band = 4'd5;
    logic [10:0]  preset_dac = '0;
    logic [4:0]   preset_gain = 5'd17;
    logic [1:0]   preset_nsel = 2'd1;
    logic [25:0]  response_0;
    logic [25:0]  response_1;
    logic [25:0]  response_2;
    logic [25:0]  response_3;
    logic [25:0]  response_4;
    logic [25:0]  response_5;
    logic [155:0] response;

    logic [3:0]   band;
    logic [5:0]   coarse;
    logic [5:0]   coarse_b;
    logic [63:0]  track;
    logic [63:0]  track_b;
    logic [4:0]   gain;
    logic [1:0]   nsel;
    logic         mute;
    logic [1:0]   trim_test;
    logic         tracking;
    logic         decision;
    logic         valid;
    int           cells;
    int           codes[] = '{0, 15, 16, 17, 47, 48, 49, 1023, 1024, 1300, 2031, 2032, 2047};

    mixlock_cosim dut (
        .stimulus   ({ref_clk, rst_n, cmp, preset_band, preset_dac, preset_gain, preset_nsel}),
        .response_0 (response_0),
        .response_1 (response_1),
        .response_2 (response_2),
        .response_3 (response_3),
        .response_4 (response_4),
        .response_5 (response_5)
    );

    // the words in the order vlnggen lists them, top bit first
    assign response = {response_0, response_1, response_2, response_3, response_4, response_5};
    assign {band, coarse, coarse_b, track, track_b, gain, nsel, mute, trim_test, tracking, decision} = response;

    always #10 ref_clk = !ref_clk;

    task automatic show(input string label);
        cells = $countones(track);
        valid = coarse_b === ~coarse && track_b === ~track
                && (track === (64'hffff_ffff_ffff_ffff >> (64 - cells)) || track === '0);
        $display("%s %0d %0d %0d %0d %0d %0d %0d %0d %0d", label, preset_dac, band, coarse, cells, valid, gain,
                 nsel, mute, tracking);
    endtask

    // Each preset from reset: its lines before the writes are done, then the
    // control's own lines once in track, which must be the same; lines
    // "label preset band coarse cells valid gain nsel mute tracking".
    initial begin
        foreach (codes[index]) begin
            rst_n = 1'b0;
            preset_dac = codes[index];
            #35 show("preset");
            rst_n = 1'b1;
            repeat (4) @(posedge ref_clk);
            #1 show("writing");
            repeat (12) @(posedge ref_clk);
            #1 show("tracking");
            if (coarse !== dut.control.dac_coarse || track !== dut.control.dac_track)
                $display("FAIL: lines in track differ from the control's");
        end
        $display("DONE cosim_tb");
        $finish;
    end

endmodule
