`timescale 1ns/1ps

module divider (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [23:0] dividend,
    input  logic [12:0] divisor,
    output logic        done,
    output logic [23:0] quotient
);

    // restoring division, one quotient bit a cycle
    logic [12:0] remainder;
    logic [12:0] held_divisor;
    logic [4:0]  bits_left;
    logic        running;
    logic [13:0] shifted;
    logic [13:0] trial;

    assign shifted = {remainder, quotient[23]};
    assign trial   = shifted - {1'b0, held_divisor};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            remainder    <= '0;
            held_divisor <= '0;
            quotient     <= '0;
            bits_left    <= '0;
            running      <= 1'b0;
            done         <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                remainder    <= '0;
                held_divisor <= divisor;
                quotient     <= dividend;
                bits_left    <= 5'd24;
                running      <= 1'b1;
            end else if (running) begin
                if (trial[13]) begin
                    remainder <= shifted[12:0];
                    quotient  <= {quotient[22:0], 1'b0};
                end else begin
                    remainder <= trial[12:0];
                    quotient  <= {quotient[22:0], 1'b1};
                end
                bits_left <= bits_left - 5'd1;
                if (bits_left == 5'd1) begin
                    running <= 1'b0;
                    done    <= 1'b1;
                end
            end
        end
    end

endmodule
