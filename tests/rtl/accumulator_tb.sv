`timescale 1ns/1ps

module accumulator_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       load = 1'b0;
    logic [9:0] preset = '0;
    logic       step = 1'b0;
    logic       up = 1'b0;
    logic [9:0] code;
    int         errors = 0;

    accumulator dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .load   (load),
        .preset (preset),
        .step   (step),
        .up     (up),
        .code   (code)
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
        preset = 10'(start);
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

    int total;

    initial begin
        $timeformat(-9, 1, " ns", 0);
        #25 rst_n = 1'b1;

        // preset load
        reload(300);
        check(code == 300, "preset load");
        check(dut.value == 300 * 64, "preset load value");

        // one LSB per decision for 64 decisions, then 1/8
        @(negedge clk);
        step = 1'b1;
        up   = 1'b1;
        for (int i = 1; i <= 64; i++) begin
            @(negedge clk);
            check(code == 300 + i, "coarse step up");
        end
        for (int i = 1; i <= 16; i++) begin
            @(negedge clk);
            check(dut.value == 364 * 64 + 8 * i, "fine step up");
        end
        step = 1'b0;
        check(code == 366, "code after fine steps");

        reload(500);
        @(negedge clk);
        step = 1'b1;
        up   = 1'b0;
        for (int i = 1; i <= 64; i++) begin
            @(negedge clk);
            check(code == 500 - i, "coarse step down");
        end
        @(negedge clk);
        check(dut.value == 436 * 64 - 8, "fine step down");
        step = 1'b0;

        // sigma-delta mean over 64 cycles with the fraction held
        for (int fine = 1; fine <= 7; fine++) begin
            reload(700);
            decide(1'b1, 64 + fine);
            repeat (3) @(negedge clk);
            total = 0;
            repeat (64) begin
                @(negedge clk);
                total += code;
            end
            check(total - dut.value <= 1 && dut.value - total <= 1, "sigma-delta mean");
            check(dut.value == 764 * 64 + 8 * fine, "held value");
        end

        // saturation at 1023 + 63/64
        reload(1020);
        decide(1'b1, 200);
        check(dut.value == 16'hffff, "upper saturation value");
        repeat (64) begin
            @(negedge clk);
            check(code == 1023, "upper saturation code");
        end

        // saturation at 0
        reload(3);
        decide(1'b0, 70);
        check(dut.value == 0, "lower saturation value");
        check(code == 0, "lower saturation code");
        decide(1'b1, 1);
        check(dut.value == 8, "step up from 0");

        if (errors == 0)
            $display("PASS accumulator_tb");
        else
            $display("FAIL accumulator_tb: %0d errors", errors);
        $finish;
    end

endmodule
