`timescale 1ns/1ps

module accumulator_trace_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        load = 1'b0;
    logic [10:0] preset = '0;
    logic        fine_step = 1'b0;
    logic        step = 1'b0;
    logic        up = 1'b0;
    logic [10:0] code;
    logic        at_end;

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

    int stimulus;
    int count;
    int next_load;
    int next_preset;
    int next_fine;
    int next_step;
    int next_up;
    int cycle = 0;

    // one line a cycle: load, preset, fine_step, step, up; the code is printed
    // at the falling edge after the rising edge that took them
    initial begin
        stimulus = $fopen("stimulus.txt", "r");
        if (stimulus == 0) begin
            $display("FAIL accumulator_trace_tb: no stimulus.txt");
            $finish;
        end
        #25 rst_n = 1'b1;
        @(negedge clk);
        forever begin
            count = $fscanf(stimulus, "%d %d %d %d %d\n", next_load, next_preset, next_fine, next_step,
                            next_up);
            if (count != 5)
                break;
            load      = 1'(next_load);
            preset    = 11'(next_preset);
            fine_step = 1'(next_fine);
            step      = 1'(next_step);
            up        = 1'(next_up);
            @(negedge clk);
            $display("code %0d %0d", cycle, code);
            cycle++;
        end
        $fclose(stimulus);
        $display("DONE accumulator_trace_tb %0d cycles", cycle);
        $finish;
    end

endmodule
