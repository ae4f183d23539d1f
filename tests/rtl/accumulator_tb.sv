`timescale 1ns/1ps

module accumulator_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        load = 1'b0;
    logic [10:0] preset = '0;
    logic        fine_step = 1'b0;
    logic        step = 1'b0;
    logic        up = 1'b0;
    logic [10:0] code;
    logic        at_end;
    int          errors = 0;

    accumulator dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .load      (load),
        .preset    (preset),
        .fine_step (fine_step),
        .step      (step),
        .up        (up),
        .code      (code),
        .at_end    (at_end)
    );

    always #10 clk = !clk;

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            errors++;
            $display("FAIL %0t: %s (code %0d, value %0d)", $time, message, code, dut.value);
        end
    endtask

    // inputs change on the falling edge, as the capture flop drives them
    task automatic reload(input int start);
        @(negedge clk);
        load   = 1'b1;
        preset = 11'(start);
        step   = 1'b0;
        @(negedge clk);
        load   = 1'b0;
    endtask

    task automatic decide(input bit direction, input int count);
        @(negedge clk);
        step = 1'b1;
        up   = direction;
        repeat (count) @(negedge clk);
        step = 1'b0;
    endtask

    // one decision and the value it must leave, in 1/128 LSB
    task automatic decide_to(input bit direction, input int expected, input string message);
        decide(direction, 1);
        check(dut.value == 18'(expected), message);
    endtask

    int total;
    int value;
    int seed = 7;

    initial begin
        $timeformat(-9, 1, " ns", 0);
        #25 rst_n = 1'b1;

        // preset load
        reload(1300);
        check(code == 1300, "preset load");
        check(dut.value == 1300 * 128, "preset load value");
        check(!at_end, "not at an end");

        // one LSB a decision until the first sign change, then halving to 1/8
        @(negedge clk);
        step = 1'b1;
        up   = 1'b1;
        for (int i = 1; i <= 20; i++) begin
            @(negedge clk);
            check(code == 11'(1302 + i), "whole steps up, cmp = 1 raises the code two steps ahead");
        end
        step = 1'b0;
        value = 1320 * 128;
        decide_to(1'b0, value - 64, "first reversal halves to 1/2");
        decide_to(1'b0, value - 128, "same sign keeps 1/2");
        decide_to(1'b1, value - 96, "second reversal halves to 1/4");
        decide_to(1'b0, value - 112, "third reversal halves to 1/8");
        decide_to(1'b1, value - 96, "1/8 is the last step");
        decide_to(1'b0, value - 112, "1/8 holds at each reversal");
        decide_to(1'b0, value - 128, "1/8 holds without reversal");

        // fine_step goes on to 1/16, 1/32 and 1/64
        fine_step = 1'b1;
        decide_to(1'b1, value - 120, "fine: reversal halves to 1/16");
        decide_to(1'b0, value - 124, "fine: reversal halves to 1/32");
        decide_to(1'b1, value - 122, "fine: reversal halves to 1/64");
        decide_to(1'b0, value - 124, "fine: 1/64 is the last step");
        decide_to(1'b0, value - 126, "fine: 1/64 holds without reversal");

        // leaving fine_step returns to 1/8 at once
        fine_step = 1'b0;
        decide_to(1'b1, value - 110, "coarse again: 1/8");
        reload(500);
        decide_to(1'b0, 499 * 128, "reload restarts at one LSB");
        check(code == 497, "code two steps below the value after a down decision");
        @(negedge clk);
        check(code == 499, "a cycle without a decision drops the lead");
        decide_to(1'b1, 499 * 128 + 64, "reload restarts the halving");
        check(code == 500, "code two half steps above the value after an up decision");

        // sigma-delta mean over 128 cycles with the fraction held
        fine_step = 1'b1;
        for (int trial = 0; trial < 24; trial++) begin
            reload(700 + trial);
            repeat (12) decide(1'($urandom(seed) % 2), 1);
            repeat (2) @(negedge clk);
            total = 0;
            repeat (128) begin
                @(negedge clk);
                total += code;
            end
            check(total == dut.value, "sigma-delta mean over 128 cycles");
            seed++;
        end
        fine_step = 1'b0;

        // saturation at 2047 + 127/128
        reload(2040);
        decide(1'b1, 20);
        check(dut.value == 18'h3ffff, "upper saturation value");
        check(at_end, "upper end flagged");
        repeat (128) begin
            @(negedge clk);
            check(code == 2047, "upper saturation code");
        end

        // saturation at 0
        reload(3);
        decide(1'b0, 10);
        check(dut.value == 0, "lower saturation value");
        check(code == 0, "lower saturation code");
        check(at_end, "lower end flagged");
        decide(1'b1, 1);
        check(dut.value == 64, "reversal from 0 halves");
        check(at_end, "still in the lowest code");
        decide(1'b1, 70);
        check(!at_end, "off the lower end");

        if (errors == 0)
            $display("PASS accumulator_tb");
        else
            $display("FAIL accumulator_tb: %0d errors", errors);
        $finish;
    end

endmodule
