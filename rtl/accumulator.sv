`timescale 1ns/1ps

module accumulator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load,
    input  logic [10:0] preset,
    input  logic        fine_step,
    input  logic        step,
    input  logic        up,
    output logic [10:0] code,
    output logic        at_end
);

    logic [16:0] value;
    logic [5:0]  residue;
    logic [2:0]  shift;
    logic        last_up;
    logic        stepped;

    logic [2:0]  last_shift;
    logic        reversal;
    logic [2:0]  next_shift;
    logic [16:0] step_size;
    logic [17:0] raised;
    logic [16:0] stepped_up;
    logic [16:0] stepped_down;
    logic [16:0] next_value;
    logic [6:0]  residue_sum;
    logic [11:0] next_code;

    // step halves at each sign change, down to 1/8 or 1/32 LSB
    assign last_shift = fine_step ? 3'd5 : 3'd3;
    assign reversal   = stepped && (up != last_up);

    always_comb begin
        if (shift > last_shift)
            next_shift = last_shift;
        else if (reversal && shift < last_shift)
            next_shift = shift + 3'd1;
        else
            next_shift = shift;
    end

    assign step_size = 17'd64 >> next_shift;

    // next value, saturating at both ends
    assign raised       = {1'b0, value} + {1'b0, step_size};
    assign stepped_up   = raised[17] ? 17'h1ffff : raised[16:0];
    assign stepped_down = (value < step_size) ? 17'd0 : value - step_size;
    assign next_value   = !step ? value : (up ? stepped_up : stepped_down);

    // first-order sigma-delta on the fraction
    assign residue_sum = {1'b0, residue} + {1'b0, next_value[5:0]};
    assign next_code   = {1'b0, next_value[16:6]} + {11'd0, residue_sum[6]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            value   <= {11'd1024, 6'd0};
            residue <= '0;
            shift   <= '0;
            last_up <= 1'b0;
            stepped <= 1'b0;
            code    <= 11'd1024;
        end else if (load) begin
            value   <= {preset, 6'd0};
            residue <= '0;
            shift   <= '0;
            last_up <= 1'b0;
            stepped <= 1'b0;
            code    <= preset;
        end else begin
            value   <= next_value;
            residue <= residue_sum[5:0];
            code    <= next_code[11] ? 11'd2047 : next_code[10:0];
            if (step) begin
                shift   <= next_shift;
                last_up <= up;
                stepped <= 1'b1;
            end
        end
    end

    assign at_end = (value[16:6] == 11'd0) || (value[16:6] == 11'd2047);

endmodule
