`timescale 1ns/1ps

module sequencer_tb;

    localparam logic [3:0] ADDR_CONTROL = 4'h0;
    localparam logic [3:0] ADDR_NSEL    = 4'h4;
    localparam logic [3:0] ADDR_STATUS  = 4'h5;
    localparam logic [3:0] ADDR_RESULT  = 4'h7;

    localparam int STARTUP   = 1;
    localparam int BAND      = 2;
    localparam int TRIM_PLUS = 7;
    localparam int TRIM_MINUS = 8;
    localparam int CLOSE     = 12;
    localparam int LOCK      = 13;
    localparam int FAIL      = 14;
    localparam int TRACK     = 15;

    // behavioural ring: linear in band, dac, gain and trim_test, in MHz
    localparam real TOP_MHZ       = 1500.0;
    localparam real BAND_STEP_MHZ = 45.0;
    localparam real LSB_MHZ       = 0.16;
    localparam real GAIN_MHZ      = 0.5;
    localparam real TRIM_STEP_MHZ = 16.92;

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
    int          gated_edges = 0;
    logic [15:0] read_value;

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

    real offset_mhz = 0.0;
    real target_mhz = 1200.0;
    real vco_mhz;
    real next_edge_ns = 0.37;
    bit  comparator_on = 1'b1;

    function automatic real trim_step_mhz(input int code);
        return TRIM_STEP_MHZ * (1.07 ** (code - 16));
    endfunction

    always @* begin
        vco_mhz = TOP_MHZ + offset_mhz - BAND_STEP_MHZ * band
                + LSB_MHZ * (real'(dac) - 1024.0) + GAIN_MHZ * (real'(gain) - 16.0);
        if (trim_test == 2'b01)
            vco_mhz = vco_mhz + trim_step_mhz(gain) / 2.0;
        else if (trim_test == 2'b10)
            vco_mhz = vco_mhz - trim_step_mhz(gain) / 2.0;
    end

    // cnt_clk = VCO/4, each edge timed from the frequency at the last one
    always begin
        #(next_edge_ns - $realtime);
        cnt_clk = !cnt_clk;
        // outputs are unknown until the first reset edge
        if (vco_mhz > 100.0)
            next_edge_ns = next_edge_ns + 1000.0 * 2.0 / vco_mhz;
        else
            next_edge_ns = next_edge_ns + 2.0;
    end

    // comparator: decides on the rising edge, 1 while the ring runs slow
    always @(posedge clk) begin
        #0.5;
        if (comparator_on)
            cmp = (vco_mhz < target_mhz);
    end

    always @(posedge dut.calibration.datapath_clk)
        gated_edges++;

    // the calibration registers' clock must stay still
    task automatic expect_gate_still(input string message);
        gated_edges = 0;
        repeat (200) @(posedge clk);
        check(gated_edges == 0, $sformatf("%0d calibration clock edges in %s", gated_edges, message));
    endtask

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            errors++;
            $display("FAIL %0t: %s", $time, message);
        end
    endtask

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
        data = prdata;
        @(posedge clk);
        #1;
        psel    = 1'b0;
        penable = 1'b0;
    endtask

    // order of steps, muting and trim_test in each
    string steps = "";
    int    last_state = -1;
    bit    unmuted_early = 1'b0;
    bit    trim_wrong = 1'b0;

    always @(posedge clk) begin
        #2;
        if (dut.calibration.state != last_state) begin
            last_state = dut.calibration.state;
            steps = {steps, $sformatf(" %0d", last_state)};
        end
        if (!mute && last_state != LOCK && last_state != TRACK)
            unmuted_early = 1'b1;
        if ((last_state == TRIM_PLUS && trim_test != 2'b01)
            || (last_state == TRIM_MINUS && trim_test != 2'b10)
            || (last_state != TRIM_PLUS && last_state != TRIM_MINUS && trim_test != 2'b00))
            trim_wrong = 1'b1;
    end

    task automatic expect_steps(input string expected, input string message);
        check(steps == expected, $sformatf("%s: steps%s, expected%s", message, steps, expected));
        steps = "";
    endtask

    initial begin
        #2ms;
        $display("FAIL sequencer_tb: time-out in state %0d", dut.calibration.state);
        $finish;
    end

    real ideal_dac;
    real error_mhz;
    real difference;

    // the plus-minus difference as the trim sees it
    always @(posedge clk)
        if (dut.calibration.trim_start)
            difference = real'(dut.calibration.difference);

    int  ideal_gain;
    int  measured_gain;
    real close_us;
    real start_us;

    function automatic int trim_formula(input int ratio, input real measured);
        real wanted;
        int  result;
        wanted = 2.0 * 0.21 * ratio * 2.2e6 * 256.0 * 20e-9 / 4.0;
        result = 16 + $rtoi($floor($ln(wanted / measured) / $ln(1.07) + 0.5));
        if (result > 31)
            result = 31;
        if (result < 0)
            result = 0;
        return result;
    endfunction

    // a calibration that must succeed, checked on the behavioural ring
    task automatic check_calibration(input int ratio, input int expected_band, input string steps_wanted);
        target_mhz = 50.0 * ratio;
        wait (dut.calibration.state == CLOSE);
        close_us = $realtime / 1000.0 - start_us;
        @(posedge clk);
        #2;
        error_mhz = vco_mhz - target_mhz;
        ideal_dac = 1024.0 + (target_mhz - TOP_MHZ + BAND_STEP_MHZ * expected_band
                              - GAIN_MHZ * (real'(gain) - 16.0)) / LSB_MHZ;
        ideal_gain = trim_formula(ratio, TRIM_STEP_MHZ * 5.12 / 4.0);
        measured_gain = trim_formula(ratio, difference);
        $display("N %0d: close_us = %0.2f", ratio, close_us);
        $display("N %0d: band = %0d, gain = %0d (ideal %0d, from the measured difference %0.0f: %0d)",
                 ratio, band, gain, ideal_gain, difference, measured_gain);
        $display("N %0d: dac = %0d (ideal %0.1f), preset_offset_mhz = %0.3f",
                 ratio, dac, ideal_dac, error_mhz);
        check(band == 4'(expected_band), "band nearest the target");
        check(gain == 5'(measured_gain), "gain code from the measured difference");
        check(gain >= 5'(ideal_gain - 1) && gain <= 5'(ideal_gain + 1), "gain code near ideal");
        check(error_mhz < 1.5 && error_mhz > -1.5, "preset within 1.5 MHz");
        check(close_us < 40.0, "calibration within 40 us");
        wait (locked);
        $display("N %0d: lock_us = %0.2f", ratio, $realtime / 1000.0 - start_us);
        expect_steps(steps_wanted, $sformatf("calibration at N = %0d", ratio));
        check(!unmuted_early && !trim_wrong, "muted until closing, trim_test only in the trim");
        read_register(ADDR_RESULT, read_value);
        check(read_value == {7'd0, gain, band}, "result register");
        read_register(ADDR_STATUS, read_value);
        check(read_value == 16'h00d1, $sformatf("status 0x%04h when locked", read_value));
        expect_gate_still($sformatf("lock at N = %0d", ratio));
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        repeat (2) @(posedge clk);
        #3 rst_n = 1'b1;
        start_us = $realtime / 1000.0;

        // calibration from reset at N = 24
        check_calibration(24, 7, " 0 1 2 3 4 5 6 7 8 9 10 11 10 11 12 13");

        // loss of lock: the comparator stuck at 1 walks the code up
        comparator_on = 1'b0;
        cmp = 1'b1;
        wait (!locked);
        $display("lost_at_dac = %0d", dac);
        read_register(ADDR_STATUS, read_value);
        check(read_value == 16'h00d8, $sformatf("status 0x%04h after loss", read_value));
        wait (dut.integral.at_end);
        repeat (200) @(posedge clk);
        check(dut.integral.at_end && dut.calibration.state == LOCK,
              "no recalibration at the end of the range");
        expect_steps("", "after loss");
        comparator_on = 1'b1;

        // no band reaches: ring too slow
        offset_mhz = -700.0;
        write_register(ADDR_CONTROL, 16'h0002);
        wait (dut.calibration.state == FAIL);
        @(posedge clk);
        #2;
        $display("slow: band = %0d, dac = %0d", band, dac);
        check(cal_fail && mute && !locked, "cal_fail, muted, slow ring");
        check(band == 4'd0 && dac == 11'd1536, "codes held, slow ring");
        read_register(ADDR_STATUS, read_value);
        check(read_value == 16'h00e2, $sformatf("status 0x%04h after a failure", read_value));
        expect_steps(" 1 2 3 4 5 6 14", "slow ring");
        repeat (500) @(posedge clk);
        check(dut.calibration.state == FAIL && dac == 11'd1536, "stopped, slow ring");

        // no band reaches: ring too fast
        offset_mhz = 800.0;
        write_register(ADDR_CONTROL, 16'h0002);
        #1;
        check(!cal_fail, "cal_fail cleared by calibrate");
        wait (dut.calibration.state == FAIL);
        @(posedge clk);
        #2;
        check(cal_fail && mute && band == 4'd15, "cal_fail, fast ring");
        expect_steps(" 1 2 4 5 6 14", "fast ring");

        // track written in the gain trim stops it with trim_test off
        offset_mhz = 0.0;
        write_register(ADDR_CONTROL, 16'h0002);
        wait (dut.calibration.state == TRIM_MINUS);
        write_register(ADDR_CONTROL, 16'h0001);
        #1;
        check(trim_test == 2'b00 && !mute && !dut.counter.gate
              && dut.calibration.state == TRACK, "track stops the trim");
        expect_steps(" 1 2 3 4 5 6 7 8 15", "track in the trim");
        expect_gate_still("the track state");

        // N = 20, and N = 16, where band 15 still runs fast at mid-code and
        // no neighbour is counted
        write_register(ADDR_NSEL, 16'd1);
        write_register(ADDR_CONTROL, 16'h0002);
        start_us = $realtime / 1000.0;
        check_calibration(20, 11, " 1 2 3 4 5 6 7 8 9 10 11 10 11 12 13");
        write_register(ADDR_NSEL, 16'd0);
        write_register(ADDR_CONTROL, 16'h0002);
        start_us = $realtime / 1000.0;
        check_calibration(16, 15, " 1 2 4 5 6 7 8 9 10 11 10 11 12 13");

        if (errors == 0)
            $display("PASS sequencer_tb");
        else
            $display("FAIL sequencer_tb: %0d errors", errors);
        $finish;
    end

endmodule
