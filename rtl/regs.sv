`timescale 1ns/1ps

module regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [3:0]  paddr,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [15:0] pwdata,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [15:0] prdata,
    input  logic        locked,
    input  logic        cal_fail,
    input  logic [9:0]  dac_code,
    output logic        track,
    output logic [3:0]  band,
    output logic [9:0]  dac,
    output logic [4:0]  gain,
    output logic [1:0]  nsel
);

    localparam logic [3:0] ADDR_CONTROL = 4'h0;
    localparam logic [3:0] ADDR_BAND    = 4'h1;
    localparam logic [3:0] ADDR_DAC     = 4'h2;
    localparam logic [3:0] ADDR_GAIN    = 4'h3;
    localparam logic [3:0] ADDR_NSEL    = 4'h4;
    localparam logic [3:0] ADDR_STATUS  = 4'h5;
    localparam logic [3:0] ADDR_CODE    = 4'h6;

    logic write;

    assign write = psel && penable && pwrite;

    // writes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            track <= 1'b0;
            band  <= 4'd0;
            dac   <= 10'd512;
            gain  <= 5'd16;
            nsel  <= 2'd2;
        end else if (write) begin
            case (paddr)
                ADDR_CONTROL: track <= pwdata[0];
                ADDR_BAND:    band  <= pwdata[3:0];
                ADDR_DAC:     dac   <= pwdata[9:0];
                ADDR_GAIN:    gain  <= pwdata[4:0];
                ADDR_NSEL:    if (pwdata[1:0] != 2'd3) nsel <= pwdata[1:0];
                default: ;
            endcase
        end
    end

    // reads
    always_comb begin
        case (paddr)
            ADDR_CONTROL: prdata = {15'd0, track};
            ADDR_BAND:    prdata = {12'd0, band};
            ADDR_DAC:     prdata = {6'd0, dac};
            ADDR_GAIN:    prdata = {11'd0, gain};
            ADDR_NSEL:    prdata = {14'd0, nsel};
            ADDR_STATUS:  prdata = {14'd0, cal_fail, locked};
            ADDR_CODE:    prdata = {6'd0, dac_code};
            default:      prdata = 16'd0;
        endcase
    end

endmodule
