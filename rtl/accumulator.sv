`timescale 1ns/1ps

module accumulator (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [9:0] preset,
    input  logic       step,
    input  logic       up,
    output logic [9:0] code
);

    localparam logic [15:0] COARSE_STEP = 16'd64;
    localparam logic [15:0] FINE_STEP   = 16'd8;
    localparam logic [6:0]  COARSE_DECISIONS = 7'd64;

    logic [15:0] value;
    logic [6:0]  decisions;
    logic [5:0]  residue;
    logic [15:0] step_size;
    logic [16:0] raised;
    logic [15:0] stepped_up;
    logic [15:0] stepped_down;
    logic [15:0] next_value;
    logic [6:0]  residue_sum;
    logic [10:0] next_code;

    // next value, saturating at both ends
    assign step_size    = (decisions < COARSE_DECISIONS) ? COARSE_STEP : FINE_STEP;
    assign raised       = {1'b0, value} + {1'b0, step_size};
    assign stepped_up   = raised[16] ? 16'hffff : raised[15:0];
    assign stepped_down = (value < step_size) ? 16'd0 : value - step_size;
    assign next_value   = !step ? value : (up ? stepped_up : stepped_down);

    // first-order sigma-delta on the fraction
    assign residue_sum = {1'b0, residue} + {1'b0, next_value[5:0]};
    assign next_code   = {1'b0, next_value[15:6]} + {10'd0, residue_sum[6]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            value     <= '0;
            residue   <= '0;
            decisions <= '0;
            code      <= '0;
        end else if (load) begin
            value     <= {preset, 6'd0};
            residue   <= '0;
            decisions <= '0;
            code      <= preset;
        end else begin
            value   <= next_value;
            residue <= residue_sum[5:0];
            code    <= next_code[10] ? 10'd1023 : next_code[9:0];
            if (step && decisions < COARSE_DECISIONS)
                decisions <= decisions + 7'd1;
        end
    end

endmodule
