`timescale 1ns/1ps

module reset_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        cnt_clk = 1'b0;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [3:0]  paddr = 4'h0;
    logic [15:0] pwdata = 16'h0000;
    logic        cmp = 1'b0;
    logic [15:0] prdata;
    logic [3:0]  band;
    logic [5:0]  dac_coarse;
    logic [5:0]  dac_coarse_b;
    logic [63:0] dac_track;
    logic [63:0] dac_track_b;
    logic [4:0]  gain;
    logic [1:0]  nsel;
    logic        mute;
    logic [1:0]  trim_test;
    logic        locked;
    logic        cal_fail;

    mixlock_ctrl dut (
        .clk          (clk),
        .rst_n        (rst_n),
        .psel         (psel),
        .penable      (penable),
        .pwrite       (pwrite),
        .paddr        (paddr),
        .pwdata       (pwdata),
        .prdata       (prdata),
        .cmp          (cmp),
        .cnt_clk      (cnt_clk),
        .band         (band),
        .dac_coarse   (dac_coarse),
        .dac_coarse_b (dac_coarse_b),
        .dac_track    (dac_track),
        .dac_track_b  (dac_track_b),
        .gain         (gain),
        .nsel         (nsel),
        .mute         (mute),
        .trim_test    (trim_test),
        .locked       (locked),
        .cal_fail     (cal_fail)
    );

    always #10 clk = !clk;
    always #1.6 cnt_clk = !cnt_clk;
    always @(posedge clk) #1 cmp = !cmp;

    logic [171:0] outputs;
    logic [171:0] unknown = '0;
    int          unknown_outputs = 0;

    assign outputs = {prdata, band, dac_coarse, dac_coarse_b, dac_track, dac_track_b, gain, nsel, mute,
                      trim_test, locked, cal_fail};

    // every output bit, at every edge for 200 cycles and every register read
    initial begin
        repeat (5) @(posedge clk);
        #3 rst_n = 1'b1;
        repeat (3) @(posedge clk);
        for (int cycle = 0; cycle < 200; cycle++) begin
            @(posedge clk);
            #1;
            paddr = 4'(cycle);
            #8;
            for (int i = 0; i < $bits(outputs); i++)
                if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                    unknown[i] = 1'b1;
        end
        for (int i = 0; i < $bits(outputs); i++)
            unknown_outputs += int'(unknown[i]);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
