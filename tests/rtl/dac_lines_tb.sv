`timescale 1ns/1ps

module dac_lines_tb;

    logic        clk = 1'b0;
    logic        started = 1'b0;
    logic        load = 1'b0;
    logic        up = 1'b0;
    logic [10:0] code_if_up = '0;
    logic [10:0] code_if_down = '0;
    logic [5:0]  coarse;
    logic [5:0]  coarse_b;
    logic [63:0] track;
    logic [63:0] track_b;
    time         last_edge = 0;
    int          errors = 0;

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

    always #10 clk = !clk;

    always @(posedge clk)
        last_edge = $time;

    // no line may move but on a rising edge
    always @(coarse, coarse_b, track, track_b)
        if (started && $time != last_edge) begin
            errors++;
            $display("FAIL %0t: a line moved away from the rising edge", $time);
        end

    function automatic int cells(input logic [63:0] lines);
        return $countones(lines);
    endfunction

    // thermometer from cell 0 up, and every complement the inverse of its line
    task automatic check_lines();
        if (track !== (64'hffff_ffff_ffff_ffff >> (64 - cells(track))) && track !== '0
                || coarse_b !== ~coarse || track_b !== ~track) begin
            errors++;
            $display("FAIL %0t: coarse %b/%b track %h/%h", $time, coarse, coarse_b, track, track_b);
        end
    endtask

    // inputs change on the falling edge, as the decision flop drives them
    task automatic edge_with(input bit fresh, input bit direction, input int if_up, input int if_down);
        load         = fresh;
        up           = direction;
        code_if_up   = 11'(if_up);
        code_if_down = 11'(if_down);
        @(negedge clk);
        check_lines();
    endtask

    // Every held coarse code against every code within reach of a re-centring
    // and every fifth code beyond, the other outcome one code away, then every
    // code loaded; lines "held up code_if_up code_if_down coarse cells".
    initial begin
        @(negedge clk);
        started = 1'b1;
        for (int held = 0; held < 64; held++)
            for (int code = 0; code < 2048; code++) begin
                if ((code < held * 32 - 64 || code >= held * 32 + 160) && code % 5 != 0)
                    continue;
                edge_with(1'b1, 1'b0, 0, held * 32 + 16);
                if (coarse != 6'(held))
                    $display("FAIL %0t: load at %0d held %0d", $time, held * 32 + 16, coarse);
                edge_with(1'b0, code[0], code[0] ? code : code ^ 1, code[0] ? code ^ 1 : code);
                $display("follow %0d %0d %0d %0d %0d %0d", held, up, code_if_up, code_if_down, coarse,
                         cells(track));
            end
        for (int code = 0; code < 2048; code++) begin
            edge_with(1'b1, code[1], code[1] ? code : 2047 - code, code[1] ? 2047 - code : code);
            $display("load %0d %0d %0d %0d %0d", up, code_if_up, code_if_down, coarse, cells(track));
        end
        if (errors == 0)
            $display("PASS dac_lines_tb");
        $finish;
    end

endmodule
