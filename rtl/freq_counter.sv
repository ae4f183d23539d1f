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

    logic [1:0]  gate_sync;
    logic        gate_last;
    logic        first_edge;
    logic        toggle;
    logic [1:0]  johnson;
    logic [4:0]  low;
    logic [4:0]  high;
    logic        low_full;
    logic        carry;
    logic [1:0]  johnson_value;
    logic [12:0] cnt_value;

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
            gate        <= 1'b0;
            seen        <= 1'b0;
            done  <= 1'b0;
            count <= '0;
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
                            phase <= GATE;
                            gate  <= 1'b1;
                            timer <= window_last;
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
                            count <= seen ? cnt_value : 13'd0;
                        end else begin
                            timer <= timer - 8'd1;
                        end
                    end
                endcase
            end
        end
    end

    // The counter flops are reset from the ref domain and released while the
    // gate is low, so they hold their reset values whatever cnt_clk does then.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            running_sync <= 2'b00;
        else
            running_sync <= {running_sync[0], gate_sync[1]};
    end

    assign busy = (phase != IDLE);

    // gate crossing into cnt_clk
    always_ff @(posedge cnt_clk or negedge rst_n) begin
        if (!rst_n) begin
            gate_sync <= 2'b00;
            gate_last <= 1'b0;
        end else begin
            gate_sync <= {gate_sync[0], gate};
            gate_last <= gate_sync[1];
        end
    end

    assign first_edge = gate_sync[1] && !gate_last;

    // toggle stage, Johnson prescaler and 10-bit counter
    // The 10-bit counter moves once every eight edges at most, so its carry
    // from the low half is registered to keep each path to one 5-bit step.
    assign carry = gate_sync[1] && toggle && (johnson == 2'b10);

    always_ff @(posedge cnt_clk or negedge rst_n) begin
        if (!rst_n) begin
            toggle   <= 1'b0;
            johnson  <= 2'b00;
            low      <= '0;
            high     <= '0;
            low_full <= 1'b0;
        end else begin
            low_full <= (low == 5'd31);
            if (first_edge) begin
                toggle  <= 1'b1;
                johnson <= 2'b00;
                low     <= '0;
                high    <= '0;
            end else if (gate_sync[1]) begin
                toggle <= !toggle;
                if (toggle)
                    johnson <= {johnson[0], !johnson[1]};
                if (carry) begin
                    low <= low + 5'd1;
                    if (low_full)
                        high <= high + 5'd1;
                end
            end
        end
    end

    // count read on ref once the gate has closed and the counter is still
    always_comb begin
        case (johnson)
            2'b00:   johnson_value = 2'd0;
            2'b01:   johnson_value = 2'd1;
            2'b11:   johnson_value = 2'd2;
            default: johnson_value = 2'd3;
        endcase
    end

    assign cnt_value = {high, low, johnson_value, toggle};

endmodule
