`timescale 1ns/1ps

module dac_lines (
    input  logic        clk,
    input  logic        load,
    input  logic        up,
    input  logic [10:0] code_if_up,
    input  logic [10:0] code_if_down,
    output logic [5:0]  coarse,
    output logic [5:0]  coarse_b,
    output logic [63:0] track,
    output logic [63:0] track_b
);

    // The code is split into coarse steps of 32 and a tracking code of 0 to 64
    // cells. On a load the tracking code lands in [16, 48) where it can. On
    // every other edge it follows the code at the coarse code held, and when it
    // leaves [8, 56] the coarse code moves one step towards it and the
    // tracking code moves back by 32. The 17 codes between a re-centring and
    // the one that would undo it exceed the largest coarse step error, which
    // would otherwise re-centre the locked code to and fro. Relative to the code's upper six bits
    // (high) and lower five (low), every outcome is one of three:
    //   (high, low), (high - 1, low + 32) or (high - 2, 64),
    // the last only when the code is 96 above the coarse code held.
    typedef struct packed {
        logic [5:0]  coarse;
        logic [63:0] track;
    } lines_t;

    function automatic lines_t split(input logic [10:0] code, input logic [5:0] held, input logic fresh);
        logic [5:0]  high;
        logic [4:0]  low;
        logic [6:0]  ahead;
        logic        far;
        logic        below;
        logic        full;
        logic [31:0] cells;
        lines_t      outcome;

        high  = code[10:5];
        low   = code[4:0];
        ahead = {1'b0, high} - {1'b0, held};
        far   = fresh || !(ahead == 7'h7f || ahead <= 7'd2 || (ahead == 7'd3 && low == 5'd0));

        // tracking code below 32, else 32 and above
        if (far)
            below = low[4] || high == 6'd0;
        else if (ahead == 7'h7f)
            below = 1'b1;
        else if (ahead == 7'd0)
            below = low >= 5'd8 || high == 6'd0;
        else if (ahead == 7'd1)
            below = low > 5'd24;
        else
            below = 1'b0;
        full = !far && ahead == 7'd3;

        for (int index = 0; index < 32; index++)
            cells[index] = low > 5'(index);

        outcome.coarse = below ? high : full ? high - 6'd2 : high - 6'd1;
        outcome.track  = below ? {32'd0, cells} : full ? {64{1'b1}} : {cells, {32{1'b1}}};
        return outcome;
    endfunction

    lines_t if_up;
    lines_t if_down;

    assign if_up   = split(code_if_up, coarse, load);
    assign if_down = split(code_if_down, coarse, load);

    // Every line and its complement is a flip-flop of the same rising edge.
    // The decision arrives from the falling edge, so a 2:1 multiplexer is
    // all that lies in its half cycle. The lines take no reset, so that all
    // of them are one kind of flip-flop and switch together: while the logic
    // is held in reset the code is loaded on every edge, and the lines take
    // the split of the reset code on the first edge.
    always_ff @(posedge clk) begin
        coarse   <= up ? if_up.coarse : if_down.coarse;
        coarse_b <= up ? ~if_up.coarse : ~if_down.coarse;
        track    <= up ? if_up.track : if_down.track;
        track_b  <= up ? ~if_up.track : ~if_down.track;
    end

endmodule
