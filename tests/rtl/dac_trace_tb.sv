`timescale 1ns/1ps

module dac_trace_tb;

    logic         clk = 1'b0;
    logic         rst_n = 1'b1;
    logic         load = 1'b1;
    logic [10:0]  preset = 11'd1024;
    logic         fine_step = 1'b0;
    logic         step = 1'b0;
    logic         up = 1'b0;
    logic [10:0]  code;
    logic [10:0]  code_if_up;
    logic [10:0]  code_if_down;
    logic         at_end;
    logic [5:0]   coarse;
    logic [5:0]   coarse_b;
    logic [63:0]  track;
    logic [63:0]  track_b;
    logic [139:0] lines;
    logic [139:0] last_lines;
    logic [139:0] moved;
    time          last_edge = 0;
    int           errors = 0;

    accumulator integral (
        .clk          (clk),
        .rst_n        (rst_n),
        .load         (load),
        .preset       (preset),
        .fine_step    (fine_step),
        .step         (step),
        .up           (up),
        .code         (code),
        .code_if_up   (code_if_up),
        .code_if_down (code_if_down),
        .at_end       (at_end)
    );

    dac_lines dut (
        .clk          (clk),
        .load         (load),
        .up           (up),
        .code_if_up   (code_if_up),
        .code_if_down (code_if_down),
        .coarse       (coarse),
        .coarse_b     (coarse_b),
        .track        (track),
        .track_b      (track_b)
    );

    assign lines = {coarse, coarse_b, track, track_b};

    always #10 clk = !clk;

    always @(posedge clk)
        last_edge = $time;

    always @(lines)
        if (rst_n && $time != last_edge) begin
            errors++;
            $display("FAIL %0t: a line moved away from the rising edge", $time);
        end

    int stimulus;
    int count;
    int next_load;
    int next_preset;
    int next_fine;
    int next_step;
    int next_up;
    int cycle = 0;
    int cells;

    // One line a cycle: load, preset, fine_step, step, up. At the falling edge
    // after the rising edge that took them: code, coarse, cells on, lines moved.
    initial begin
        stimulus = $fopen("stimulus.txt", "r");
        if (stimulus == 0) begin
            $display("FAIL dac_trace_tb: no stimulus.txt");
            $finish;
        end
        // held in reset, the logic loads its reset code on every edge
        #1 rst_n = 1'b0;
        #24 rst_n = 1'b1;
        load = 1'b0;
        $display("reset %0d %0d", coarse, $countones(track));
        @(negedge clk);
        last_lines = lines;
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
            cells = $countones(track);
            if (track !== (64'hffff_ffff_ffff_ffff >> (64 - cells)) && track !== '0
                    || coarse_b !== ~coarse || track_b !== ~track) begin
                errors++;
                $display("FAIL %0t: coarse %b/%b track %h/%h", $time, coarse, coarse_b, track, track_b);
            end
            // Icarus miscounts the ones of a wide expression, so the difference is held first
            moved = lines ^ last_lines;
            $display("lines %0d %0d %0d %0d %0d", cycle, code, coarse, cells, $countones(moved));
            last_lines = lines;
            cycle++;
        end
        $fclose(stimulus);
        if (errors == 0)
            $display("DONE dac_trace_tb %0d cycles", cycle);
        $finish;
    end

endmodule
