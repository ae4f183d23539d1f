`timescale 1ns/1ps

module freq_counter_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        cnt_clk = 1'b0;
    logic        start = 1'b0;
    logic        abort = 1'b0;
    logic [1:0]  window = '0;
    logic        busy;
    logic        done;
    logic [12:0] count;
    int          errors = 0;
    int          largest = 0;

    freq_counter dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .cnt_clk (cnt_clk),
        .start   (start),
        .abort   (abort),
        .window  (window),
        .busy    (busy),
        .done    (done),
        .count   (count)
    );

    always #10 clk = !clk;

    // cnt_clk from absolute edge times, so the period carries no rounding drift
    real half_ns = 0.0;
    real next_edge_ns = 0.0;
    bit  running = 1'b0;

    always begin
        if (!running) begin
            @(posedge running);
        end else begin
            #(next_edge_ns - $realtime);
            if (running) begin
                cnt_clk = !cnt_clk;
                next_edge_ns = next_edge_ns + half_ns;
            end
        end
    end

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            errors++;
            $display("FAIL %0t: %s", $time, message);
        end
    endtask

    task automatic run_clock(input real ratio, input real phase);
        half_ns      = 2.0 * 20.0 / ratio;
        next_edge_ns = $realtime + phase * 2.0 * half_ns + 0.001;
        running      = 1'b1;
    endtask

    task automatic measure(input int window_code, output int result);
        @(posedge clk);
        #1;
        start  = 1'b1;
        window = 2'(window_code);
        @(posedge clk);
        #1;
        start = 1'b0;
        @(posedge done);
        #1;
        result = count;
    endtask

    real ratios[5] = '{16.0, 20.0, 24.0, 24.37, 33.3};
    real expected;
    int  result;
    int  seed = 11;
    int  cycles;

    initial begin
        $timeformat(-9, 1, " ns", 0);
        // reset falls after time 0 so that the cnt_clk flops see it
        #1 rst_n = 1'b0;
        #34 rst_n = 1'b1;

        // N * W / 4 within one for random cnt_clk phase
        foreach (ratios[r]) begin
            for (int w = 0; w < 4; w++) begin
                for (int trial = 0; trial < 6; trial++) begin
                    run_clock(ratios[r], real'($urandom(seed) % 1000) / 1000.0);
                    seed++;
                    measure(w, result);
                    expected = ratios[r] * real'(32 << w) / 4.0;
                    check(result - expected < 1.0 && expected - result < 1.0,
                          $sformatf("N %0.2f, W %0d: count %0d, expected %0.2f",
                                    ratios[r], 32 << w, result, expected));
                    running = 1'b0;
                    #7;
                end
            end
        end

        // 13-bit count: 500 MHz over 256 cycles is 2560
        for (int trial = 0; trial < 4; trial++) begin
            run_clock(40.0, real'(trial) / 4.0);
            measure(3, result);
            check(result >= 2559 && result <= 2561, $sformatf("13-bit count %0d", result));
            if (result > largest)
                largest = result;
            running = 1'b0;
            #7;
        end

        // the gate lasts exactly W cycles on ref
        run_clock(24.0, 0.3);
        @(posedge clk);
        #1;
        start  = 1'b1;
        window = 2'd1;
        @(posedge clk);
        #1;
        start = 1'b0;
        @(posedge dut.gate);
        cycles = 0;
        while (dut.gate) begin
            @(posedge clk);
            #1;
            cycles++;
        end
        check(cycles == 64, $sformatf("gate of %0d cycles for W = 64", cycles));
        @(posedge done);

        // abort mid-window, then a full count
        @(posedge clk);
        #1;
        start  = 1'b1;
        window = 2'd3;
        @(posedge clk);
        #1;
        start = 1'b0;
        repeat (100) @(posedge clk);
        #1;
        abort = 1'b1;
        @(posedge clk);
        #1;
        abort = 1'b0;
        check(!busy && !dut.gate, "abort closes the gate");
        measure(2, result);
        check(result >= 767 && result <= 769, $sformatf("count after abort %0d", result));
        running = 1'b0;

        // a stopped cnt_clk reads 0
        #7;
        measure(2, result);
        check(result == 0, $sformatf("stopped cnt_clk reads %0d", result));

        $display("largest_count = %0d", largest);
        if (errors == 0)
            $display("PASS freq_counter_tb");
        else
            $display("FAIL freq_counter_tb: %0d errors", errors);
        $finish;
    end

endmodule
