`timescale 1ns/1ps

module mixlock_ctrl_tb;

    localparam logic [3:0] ADDR_CONTROL = 4'h0;
    localparam logic [3:0] ADDR_BAND    = 4'h1;
    localparam logic [3:0] ADDR_DAC     = 4'h2;
    localparam logic [3:0] ADDR_GAIN    = 4'h3;
    localparam logic [3:0] ADDR_NSEL    = 4'h4;
    localparam logic [3:0] ADDR_STATUS  = 4'h5;
    localparam logic [3:0] ADDR_CODE    = 4'h6;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [3:0]  paddr = '0;
    logic [15:0] pwdata = '0;
    logic [15:0] prdata;
    logic        cmp = 1'b0;
    logic [3:0]  band;
    logic [9:0]  dac;
    logic [4:0]  gain;
    logic [1:0]  nsel;
    logic        mute;
    logic [1:0]  trim_test;
    logic        locked;
    logic        cal_fail;
    int          errors = 0;
    logic [15:0] read_value;
    logic [9:0]  dac_at_read;

    mixlock_ctrl dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .psel      (psel),
        .penable   (penable),
        .pwrite    (pwrite),
        .paddr     (paddr),
        .pwdata    (pwdata),
        .prdata    (prdata),
        .cmp       (cmp),
        .cnt_clk   (1'b0),
        .band      (band),
        .dac       (dac),
        .gain      (gain),
        .nsel      (nsel),
        .mute      (mute),
        .trim_test (trim_test),
        .locked    (locked),
        .cal_fail  (cal_fail)
    );

    always #10 clk = !clk;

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


    initial begin
        $timeformat(-9, 1, " ns", 0);
        // reset values
        repeat (2) @(posedge clk);
        #3 rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #1;
        check(mute == 1'b1 && trim_test == 2'b00, "mute after reset");
        check(dac == 10'd512 && band == 4'd0 && gain == 5'd16 && nsel == 2'd2, "reset values");
        check(locked == 1'b0 && cal_fail == 1'b0, "status outputs");

        // register writes and reads
        write_register(ADDR_BAND, 16'd9);
        write_register(ADDR_DAC, 16'd400);
        write_register(ADDR_GAIN, 16'd21);
        write_register(ADDR_NSEL, 16'd1);
        check(band == 4'd9 && dac == 10'd400 && gain == 5'd21 && nsel == 2'd1, "written outputs");
        read_register(ADDR_DAC, read_value);
        check(read_value == 16'd400, "dac read-back");
        read_register(ADDR_GAIN, read_value);
        check(read_value == 16'd21, "gain read-back");
        read_register(ADDR_STATUS, read_value);
        check(read_value == 16'd0, "status read");

        // nsel code 3 is refused
        write_register(ADDR_NSEL, 16'd3);
        check(nsel == 2'd1, "nsel 3 refused");
        read_register(ADDR_NSEL, read_value);
        check(read_value == 16'd1, "nsel read-back after refusal");

        // no decision is taken before the track state
        cmp = 1'b1;
        repeat (4) @(posedge clk);
        #1;
        check(dac == 10'd400 && mute == 1'b1, "idle outside track");

        // track entry and first decision
        write_register(ADDR_CONTROL, 16'd1);
        check(mute == 1'b0 && dac == 10'd400, "track entry");
        @(posedge clk);
        #1;
        check(dac == 10'd400, "no step on the first edge in track");
        @(posedge clk);
        #1;
        check(dac == 10'd401, "first step up");
        @(posedge clk);
        #1;
        check(dac == 10'd402, "cmp = 1 raises the code");

        // cmp changes after the falling edge
        @(negedge clk);
        #2 cmp = 1'b0;
        @(posedge clk);
        #1;
        check(dac == 10'd403, "late change not taken");
        @(posedge clk);
        #1;
        check(dac == 10'd402, "late change taken on the next falling edge");
        @(negedge clk);
        #2 cmp = 1'b1;
        @(posedge clk);
        #1;
        check(dac == 10'd401, "late change not taken");
        @(posedge clk);
        #1;
        check(dac == 10'd402, "cmp = 1 taken");
        read_register(ADDR_CODE, read_value);
        check(read_value == {6'd0, dac_at_read}, "code read-back");

        // leaving track restores the register code and mutes
        cmp = 1'b0;
        write_register(ADDR_CONTROL, 16'd0);
        check(mute == 1'b1 && dac == 10'd400, "track exit");

        // re-entry reloads and restarts the 64-decision count
        cmp = 1'b1;
        write_register(ADDR_CONTROL, 16'd1);
        @(posedge clk);
        #1;
        check(dac == 10'd400, "reload on re-entry");
        repeat (64) @(posedge clk);
        #1;
        check(dac == 10'd464, "64 coarse decisions");
        repeat (8) @(posedge clk);
        #1;
        check(dac == 10'd465, "8 fine decisions make one LSB");
        check(dut.integral.value == 16'd465 * 64, "accumulator after fine decisions");

        if (errors == 0)
            $display("PASS mixlock_ctrl_tb");
        else
            $display("FAIL mixlock_ctrl_tb: %0d errors", errors);
        $finish;
    end

endmodule
