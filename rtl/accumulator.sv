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
    output logic [10:0] code_if_up,
    output logic [10:0] code_if_down,
    output logic        at_end
);

    // The decision is captured on the falling edge, half a cycle before the
    // code must move. Both outcomes of the state are therefore registered on
    // the rising edge beside the decision, which selects between them, and
    // the code takes one of its two next values through a last multiplexer,
    // so only that multiplexer lies between the falling-edge flip-flop and
    // the rising edge.
    logic        decision;
    logic [17:0] if_up_value;
    logic [17:0] if_down_value;
    logic [6:0]  if_up_residue;
    logic [6:0]  if_down_residue;
    logic [2:0]  if_up_shift;
    logic [2:0]  if_down_shift;
    logic        if_up_last;
    logic        if_down_last;
    logic        stepped;

    logic [17:0] value;
    logic [6:0]  residue;
    logic [2:0]  shift;
    logic        last_up;

    logic [2:0]  last_shift;
    logic [2:0]  shift_up;
    logic [2:0]  shift_down;
    logic [17:0] size_up;
    logic [17:0] size_down;
    logic [17:0] reach_up;
    logic [17:0] reach_down;
    logic [18:0] raised;
    logic        below_zero;
    logic        code_at_zero;
    logic [19:0] sum_up;
    logic [19:0] sum_down;
    logic [19:0] sum_hold;
    logic [17:0] value_up;
    logic [17:0] value_down;
    logic [6:0]  residue_up;
    logic [6:0]  residue_down;
    logic [6:0]  residue_hold;
    logic [10:0] code_up;
    logic [10:0] code_down;
    logic [10:0] code_hold;

    // state after the last decision
    assign value   = decision ? if_up_value : if_down_value;
    assign residue = decision ? if_up_residue : if_down_residue;
    assign shift   = decision ? if_up_shift : if_down_shift;
    assign last_up = decision ? if_up_last : if_down_last;

    // the step halves at each sign change, down to 1/8 or 1/64 LSB
    function automatic logic [2:0] next_shift(input logic [2:0] current, input logic [2:0] last,
                                              input logic reversal);
        if (current > last)
            return last;
        else if (reversal && current < last)
            return current + 3'd1;
        else
            return current;
    endfunction

    // First-order sigma-delta: the residue is added to the whole value, so the
    // code is the integer part of the sum and the residue its fraction. At the
    // ends of the range the code saturates and the residue is only dither.
    function automatic logic [17:0] sigma_delta(input logic [19:0] sum);
        return {(sum[19:18] != 2'b00) ? 11'd2047 : sum[17:7], sum[6:0]};
    endfunction

    assign last_shift = fine_step ? 3'd6 : 3'd3;
    assign shift_up   = next_shift(shift, last_shift, stepped && !last_up);
    assign shift_down = next_shift(shift, last_shift, stepped && last_up);

    // next value either way, saturating at both ends
    assign size_up    = 18'd128 >> shift_up;
    assign size_down  = 18'd128 >> shift_down;
    assign raised     = {1'b0, value} + {1'b0, size_up};
    assign value_up   = raised[18] ? 18'h3ffff : raised[17:0];
    assign below_zero = value < size_down;
    assign value_down = below_zero ? 18'd0 : value - size_down;

    // After a decision the code leads the value by two steps in its direction,
    // a proportional term that ends the long runs after each halving. A cycle
    // without a decision drops the lead.
    assign reach_up     = 18'd384 >> shift_up;
    assign reach_down   = 18'd384 >> shift_down;
    assign code_at_zero = value < reach_down;

    assign sum_up   = {2'b00, value} + {2'b00, reach_up} + {13'd0, residue};
    assign sum_down = {2'b00, value} - {2'b00, reach_down} + {13'd0, residue};
    assign sum_hold = {2'b00, value} + {13'd0, residue};

    assign {code_up, residue_up}     = sigma_delta(sum_up);
    assign {code_down, residue_down} = code_at_zero ? {11'd0, residue} : sigma_delta(sum_down);
    assign {code_hold, residue_hold} = sigma_delta(sum_hold);

    // next code either way, for the code itself and the DAC lines
    assign code_if_up   = load ? preset : step ? code_up : code_hold;
    assign code_if_down = load ? preset : step ? code_down : code_hold;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            decision        <= 1'b0;
            if_up_value     <= {11'd1024, 7'd0};
            if_down_value   <= {11'd1024, 7'd0};
            if_up_residue   <= '0;
            if_down_residue <= '0;
            code            <= 11'd1024;
            if_up_shift     <= '0;
            if_down_shift   <= '0;
            if_up_last      <= 1'b0;
            if_down_last    <= 1'b0;
            stepped         <= 1'b0;
        end else begin
            decision <= up;
            code     <= up ? code_if_up : code_if_down;
            if (load) begin
                if_up_value     <= {preset, 7'd0};
                if_down_value   <= {preset, 7'd0};
                if_up_residue   <= '0;
                if_down_residue <= '0;
                if_up_shift     <= '0;
                if_down_shift   <= '0;
                if_up_last      <= 1'b0;
                if_down_last    <= 1'b0;
                stepped         <= 1'b0;
            end else if (!step) begin
                if_up_value     <= value;
                if_down_value   <= value;
                if_up_residue   <= residue_hold;
                if_down_residue <= residue_hold;
                if_up_shift     <= shift;
                if_down_shift   <= shift;
                if_up_last      <= last_up;
                if_down_last    <= last_up;
            end else begin
                if_up_value     <= value_up;
                if_down_value   <= value_down;
                if_up_residue   <= residue_up;
                if_down_residue <= residue_down;
                if_up_shift     <= shift_up;
                if_down_shift   <= shift_down;
                if_up_last      <= 1'b1;
                if_down_last    <= 1'b0;
                stepped         <= 1'b1;
            end
        end
    end

    assign at_end = (value[17:7] == 11'd0) || (value[17:7] == 11'd2047);

endmodule
