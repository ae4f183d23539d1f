`timescale 1ns/1ps

module freq_counter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cnt_clk,
    input  logic        start,
    input  logic        abort,
    input  logic [1:0]  window,
    output logic        busy,
    output logic        done,
    output logic [12:0] count
);

    localparam logic [1:0] IDLE   = 2'd0;
    localparam logic [1:0] SETTLE = 2'd1;
    localparam logic [1:0] GATE   = 2'd2;
    localparam logic [1:0] RETURN = 2'd3;

    localparam logic [7:0] SETTLE_CYCLES = 8'd4;
    localparam logic [7:0] RETURN_CYCLES = 8'd4;

    logic [1:0]  phase;
    logic [7:0]  timer;
    logic [7:0]  window_last;
    logic [1:0]  window_held;
    logic        gate;
    logic [1:0]  running_sync;
    logic        seen;
    logic [12:0] start_value;
    logic [12:0] cnt_value;

    logic [1:0]  gate_sync;
    logic        toggle;
    logic [1:0]  johnson;
    logic [9:0]  upper;

    always_comb begin
        case (window_held)
            2'd0:    window_last = 8'd31;
            2'd1:    window_last = 8'd63;
            2'd2:    window_last = 8'd127;
            default: window_last = 8'd255;
        endcase
    end

    // window control on ref
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase       <= IDLE;
            timer       <= '0;
            window_held <= '0;
            start_value <= '0;
            gate        <= 1'b0;
            seen        <= 1'b0;
            done        <= 1'b0;
            count       <= '0;
        end else begin
            done <= 1'b0;
            if (abort) begin
                phase <= IDLE;
                gate  <= 1'b0;
            end else begin
                case (phase)
                    IDLE: begin
                        if (start) begin
                            phase       <= SETTLE;
                            timer       <= SETTLE_CYCLES - 8'd1;
                            window_held <= window;
                            seen        <= 1'b0;
                        end
                    end
                    SETTLE: begin
                        if (timer == 8'd0) begin
                            phase       <= GATE;
                            gate        <= 1'b1;
                            timer       <= window_last;
                            start_value <= cnt_value;
                        end else begin
                            timer <= timer - 8'd1;
                        end
                    end
                    GATE: begin
                        if (running_sync[1])
                            seen <= 1'b1;
                        if (timer == 8'd0) begin
                            phase <= RETURN;
                            gate  <= 1'b0;
                            timer <= RETURN_CYCLES - 8'd1;
                        end else begin
                            timer <= timer - 8'd1;
                        end
                    end
                    default: begin
                        if (timer == 8'd0) begin
                            phase <= IDLE;
                            done  <= 1'b1;
                            count <= seen ? cnt_value - start_value : 13'd0;
                        end else begin
                            timer <= timer - 8'd1;
                        end
                    end
                endcase
            end
        end
    end

    // gate returned, so a stopped cnt_clk reads 0
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            running_sync <= 2'b00;
        else
            running_sync <= {running_sync[0], gate_sync[1]};
    end

    assign busy = (phase != IDLE);

    // The toggle stage is the only flip-flop clocked at the cnt_clk rate, and
    // the Johnson prescaler and the 10-bit counter ripple from it, at 1/2 and
    // 1/8 of that rate. The gate stops the toggle stage, so the count is the
    // difference of the values read on ref before the gate opens and after it
    // has closed.
    always_ff @(posedge cnt_clk or negedge rst_n) begin
        if (!rst_n) begin
            gate_sync <= 2'b00;
            toggle    <= 1'b0;
        end else begin
            gate_sync <= {gate_sync[0], gate};
            toggle    <= toggle ^ gate_sync[1];
        end
    end

    always_ff @(negedge toggle or negedge rst_n) begin
        if (!rst_n)
            johnson <= 2'b00;
        else
            johnson <= {johnson[0], !johnson[1]};
    end

    always_ff @(negedge johnson[1] or negedge rst_n) begin
        if (!rst_n)
            upper <= '0;
        else
            upper <= upper + 10'd1;
    end

    // counter read on ref, Johnson state as 0 to 3
    function automatic logic [12:0] binary(input logic [12:0] raw);
        logic [1:0] prescale;
        case (raw[2:1])
            2'b00:   prescale = 2'd0;
            2'b01:   prescale = 2'd1;
            2'b11:   prescale = 2'd2;
            default: prescale = 2'd3;
        endcase
        return {raw[12:3], prescale, raw[0]};
    endfunction

    assign cnt_value = binary({upper, johnson, toggle});

endmodule
