`timescale 1ns/1ps

module gain_trim_tb;

    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic               start = 1'b0;
    logic [1:0]         nsel = '0;
    logic signed [13:0] difference = '0;
    logic               done;
    logic [4:0]         code;
    int                 errors = 0;

    gain_trim dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .start      (start),
        .nsel       (nsel),
        .difference (difference),
        .done       (done),
        .code       (code)
    );

    always #10 clk = !clk;

    // 16 + round(ln(D_N / D) / ln 1.07), clamped, D_N = 2 * 0.21 rad * N * 2.2 MHz * 256 * 20 ns / 4
    function automatic int formula(input int ratio, input int measured);
        real wanted;
        int  result;
        if (measured <= 0)
            return 31;
        wanted = 2.0 * 0.21 * ratio * 2.2e6 * 256.0 * 20e-9 / 4.0;
        result = 16 + $rtoi($floor($ln(wanted / measured) / $ln(1.07) + 0.5));
        if (result > 31)
            result = 31;
        if (result < 0)
            result = 0;
        return result;
    endfunction

    int cycles;

    initial begin
        #25 rst_n = 1'b1;
        for (int n = 0; n < 3; n++) begin
            for (int measured = -5; measured <= 400; measured++) begin
                @(negedge clk);
                start      = 1'b1;
                nsel       = 2'(n);
                difference = 14'(measured);
                @(negedge clk);
                start      = 1'b0;
                nsel       = 2'd3;
                difference = '0;
                cycles     = 1;
                while (!done) begin
                    @(negedge clk);
                    cycles++;
                end
                if (code != 5'(formula(16 + 4 * n, measured)) || cycles > 33) begin
                    errors++;
                    $display("FAIL N %0d, D %0d: code %0d, expected %0d, %0d cycles",
                             16 + 4 * n, measured, code, formula(16 + 4 * n, measured), cycles);
                end
            end
        end
        if (errors == 0)
            $display("PASS gain_trim_tb");
        else
            $display("FAIL gain_trim_tb: %0d errors", errors);
        $finish;
    end

endmodule
