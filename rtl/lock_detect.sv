`timescale 1ns/1ps

module lock_detect (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        active,
    input  logic        clear,
    input  logic        count_done,
    input  logic [12:0] count,
    input  logic [12:0] target,
    input  logic        at_end,
    output logic        locked,
    output logic        loss
);

    logic [13:0] error;
    logic [12:0] distance;
    logic        missed;
    logic        missed_before;
    logic        window_loss;

    assign error    = {1'b0, count} - {1'b0, target};
    assign distance = error[13] ? 13'(-error) : error[12:0];
    assign missed   = distance > 13'd2;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            missed_before <= 1'b0;
        else if (!active || clear)
            missed_before <= 1'b0;
        else if (count_done)
            missed_before <= missed;
    end

    assign window_loss = count_done && missed && missed_before;

    // loss is declared only while locked
    assign loss = active && !clear && locked && (at_end || window_loss);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            locked <= 1'b0;
        else if (!active || clear || loss)
            locked <= 1'b0;
        else if (count_done && distance <= 13'd1)
            locked <= 1'b1;
    end

endmodule
