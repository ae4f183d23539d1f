`timescale 1ns/1ps

module regs_tb;

    localparam logic [3:0] ADDR_CONTROL = 4'h0;
    localparam logic [3:0] ADDR_BAND    = 4'h1;
    localparam logic [3:0] ADDR_DAC     = 4'h2;
    localparam logic [3:0] ADDR_GAIN    = 4'h3;
    localparam logic [3:0] ADDR_NSEL    = 4'h4;
    localparam logic [3:0] ADDR_STATUS  = 4'h5;
    localparam logic [3:0] ADDR_CODE    = 4'h6;
    localparam logic [3:0] ADDR_RESULT  = 4'h7;
    localparam logic [3:0] ADDR_COUNT   = 4'h8;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [3:0]  paddr = '0;
    logic [15:0] pwdata = '0;
    logic [15:0] prdata;
    logic        cmp = 1'b0;
    logic        cnt_clk = 1'b0;
    logic [3:0]  band;
    logic [10:0] dac;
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
    int          errors = 0;
    logic [15:0] read_value;
    logic [10:0] dac_at_read;
    bit          counted = 1'b0;
    bit          trimmed = 1'b0;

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

    // the code that the lines carry
    assign dac = 11'({dac_coarse, 5'd0}) + 11'($countones(dac_track));

    always #10 clk = !clk;
    always #1.7 cnt_clk = !cnt_clk;

    // any calibration step that runs shows as a count or a trim
    always @(posedge clk) begin
        if (dut.counter.gate && dut.calibration.state != 4'd15)
            counted = 1'b1;
        if (trim_test != 2'b00)
            trimmed = 1'b1;
    end

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            errors++;
            $display("FAIL %0t: %s (dac %0d)", $time, message, dac);
        end
    endtask

    // bus cycles start 1 ns after the rising edge
    task automatic write_register(input logic [3:0] address, input logic [15:0] data);
        @(posedge clk);
        #1;
        psel    = 1'b1;
        penable = 1'b0;
        pwrite  = 1'b1;
        paddr   = address;
        pwdata  = data;
        @(posedge clk);
        #1;
        penable = 1'b1;
        @(posedge clk);
        #1;
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = 1'b0;
    endtask

    task automatic read_register(input logic [3:0] address, output logic [15:0] data);
        @(posedge clk);
        #1;
        psel    = 1'b1;
        penable = 1'b0;
        pwrite  = 1'b0;
        paddr   = address;
        @(posedge clk);
        #1;
        penable = 1'b1;
        #1;
        data        = prdata;
        dac_at_read = dac;
        @(posedge clk);
        #1;
        psel    = 1'b0;
        penable = 1'b0;
    endtask

    task automatic expect_register(input logic [3:0] address, input logic [15:0] expected,
                                   input string message);
        read_register(address, read_value);
        check(read_value == expected,
              $sformatf("%s: read 0x%04h, expected 0x%04h", message, read_value, expected));
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // reset values, read while the start-up step runs
        repeat (2) @(posedge clk);
        #3 rst_n = 1'b1;
        repeat (2) @(posedge clk);
        expect_register(ADDR_CONTROL, 16'h0004, "control reset: fine_step set");
        expect_register(ADDR_BAND, 16'd0, "band reset");
        expect_register(ADDR_DAC, 16'd1024, "dac reset");
        expect_register(ADDR_GAIN, 16'd16, "gain reset");
        expect_register(ADDR_NSEL, 16'd2, "nsel reset");
        expect_register(ADDR_STATUS, 16'h0014, "status: start-up step, busy");
        expect_register(ADDR_RESULT, 16'd0, "result reset");
        expect_register(ADDR_COUNT, 16'd0, "count reset");
        expect_register(ADDR_CODE, 16'd1024, "code during start-up");
        check(mute && trim_test == 2'b00 && !locked && !cal_fail, "status outputs in start-up");

        // track written within 12 cycles of the release stops calibration
        write_register(ADDR_BAND, 16'd9);
        write_register(ADDR_DAC, 16'd1400);
        write_register(ADDR_GAIN, 16'd21);
        write_register(ADDR_NSEL, 16'd1);
        check(dut.calibration.state == 4'd1, "still in start-up");
        cmp = 1'b1;
        write_register(ADDR_CONTROL, 16'h0001);
        check(!mute && dac == 11'd1400 && band == 4'd9 && gain == 5'd21 && nsel == 2'd1,
              "track entry with the register codes");
        expect_register(ADDR_STATUS, 16'h00f0, "status in track");

        // first decision: captured one edge after entry, stepped on the next
        // (the read above took three cycles, so step from the known code)
        write_register(ADDR_CONTROL, 16'h0000);
        check(mute && dac == 11'd1400, "track exit restores the register code");
        expect_register(ADDR_STATUS, 16'h0000, "status idle");
        write_register(ADDR_CONTROL, 16'h0001);
        check(dac == 11'd1400, "no step on the entry edge");
        @(posedge clk);
        #1;
        check(dac == 11'd1400, "no step on the first edge in track");
        @(posedge clk);
        #1;
        check(dac == 11'd1403, "first step up, two steps ahead");
        @(posedge clk);
        #1;
        check(dac == 11'd1404, "cmp = 1 raises the code");

        // cmp changes after the falling edge are taken one cycle later
        @(negedge clk);
        #2 cmp = 1'b0;
        @(posedge clk);
        #1;
        check(dac == 11'd1405, "late change not taken");
        @(posedge clk);
        #1;
        check(dac == 11'd1401 && dut.integral.value == 18'(1402 * 128 + 64),
              "reversal takes a half step");
        read_register(ADDR_CODE, read_value);
        check(read_value == {5'd0, dac_at_read}, "code read-back");

        // registers: widths, refused nsel, read-only and unlisted addresses
        write_register(ADDR_BAND, 16'hffff);
        expect_register(ADDR_BAND, 16'h000f, "band width");
        write_register(ADDR_DAC, 16'hffff);
        expect_register(ADDR_DAC, 16'h07ff, "dac width");
        write_register(ADDR_GAIN, 16'hffff);
        expect_register(ADDR_GAIN, 16'h001f, "gain width");
        write_register(ADDR_NSEL, 16'd0);
        expect_register(ADDR_NSEL, 16'd0, "nsel 0");
        write_register(ADDR_NSEL, 16'd3);
        expect_register(ADDR_NSEL, 16'd0, "nsel 3 refused");
        check(nsel == 2'd0, "nsel output after the refused write");
        write_register(ADDR_NSEL, 16'hfffe);
        expect_register(ADDR_NSEL, 16'd2, "nsel upper bits ignored");
        write_register(ADDR_RESULT, 16'hffff);
        expect_register(ADDR_RESULT, 16'd0, "result is read-only");
        write_register(ADDR_COUNT, 16'hffff);
        expect_register(ADDR_COUNT, 16'd0, "count is read-only");
        for (int address = 9; address < 16; address++) begin
            write_register(4'(address), 16'hffff);
            expect_register(4'(address), 16'd0, $sformatf("unlisted address %0d", address));
        end
        write_register(ADDR_CONTROL, 16'h0005);
        expect_register(ADDR_CONTROL, 16'h0005, "track and fine_step");
        check(dut.integral.fine_step, "fine_step reaches the accumulator");

        // track held: no calibration step has run since reset
        repeat (200) @(posedge clk);
        check(!counted && !trimmed, "no calibration step while track is 1");
        check(dut.calibration.state == 4'd15, "track state held");

        // track and calibrate in one write: track wins
        write_register(ADDR_CONTROL, 16'h0003);
        check(dut.calibration.state == 4'd15, "calibrate refused while track is 1");

        // calibrate with track 0 leaves track and starts from start-up
        write_register(ADDR_CONTROL, 16'h0002);
        expect_register(ADDR_CONTROL, 16'h0000, "calibrate reads 0");
        check(dut.calibration.state == 4'd1 && mute, "calibrate restarts start-up");

        // track during band search stops the count at once
        wait (dut.calibration.state == 4'd2 && dut.counter.gate);
        write_register(ADDR_CONTROL, 16'h0001);
        #1;
        check(!dut.counter.gate && dut.calibration.state == 4'd15, "track stops band search");

        if (errors == 0)
            $display("PASS regs_tb");
        else
            $display("FAIL regs_tb: %0d errors", errors);
        $finish;
    end

endmodule
