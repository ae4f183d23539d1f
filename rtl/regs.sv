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
    input  logic        busy,
    input  logic        loss,
    input  logic [3:0]  state,
    input  logic [10:0] dac_code,
    input  logic [3:0]  result_band,
    input  logic [4:0]  result_gain,
    input  logic [12:0] count,
    output logic        track,
    output logic        track_next,
    output logic        calibrate,
    output logic        fine_step,
    output logic [3:0]  band,
    output logic [10:0] dac,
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
    localparam logic [3:0] ADDR_RESULT  = 4'h7;
    localparam logic [3:0] ADDR_COUNT   = 4'h8;

    logic write;
    logic control_write;
    logic lost;

    assign write         = psel && penable && pwrite;
    assign control_write = write && (paddr == ADDR_CONTROL);

    // track and calibrate take effect on the edge that ends the access cycle
    assign track_next = control_write ? pwdata[0] : track;
    assign calibrate  = control_write && pwdata[1] && !pwdata[0];

    // writes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            track     <= 1'b0;
            fine_step <= 1'b1;
            band      <= 4'd0;
            dac       <= 11'd1024;
            gain      <= 5'd16;
            nsel      <= 2'd2;
        end else if (write) begin
            case (paddr)
                ADDR_CONTROL: begin
                    track     <= pwdata[0];
                    fine_step <= pwdata[2];
                end
                ADDR_BAND:    band <= pwdata[3:0];
                ADDR_DAC:     dac  <= pwdata[10:0];
                ADDR_GAIN:    gain <= pwdata[4:0];
                ADDR_NSEL:    if (pwdata[1:0] != 2'd3) nsel <= pwdata[1:0];
                default: ;
            endcase
        end
    end

    // loss of lock, held until the next calibrate or track write
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            lost <= 1'b0;
        else if (loss)
            lost <= 1'b1;
        else if (control_write && (pwdata[0] || pwdata[1]))
            lost <= 1'b0;
    end

    // reads
    always_comb begin
        case (paddr)
            ADDR_CONTROL: prdata = {13'd0, fine_step, 1'b0, track};
            ADDR_BAND:    prdata = {12'd0, band};
            ADDR_DAC:     prdata = {5'd0, dac};
            ADDR_GAIN:    prdata = {11'd0, gain};
            ADDR_NSEL:    prdata = {14'd0, nsel};
            ADDR_STATUS:  prdata = {8'd0, state, lost, busy, cal_fail, locked};
            ADDR_CODE:    prdata = {5'd0, dac_code};
            ADDR_RESULT:  prdata = {7'd0, result_gain, result_band};
            ADDR_COUNT:   prdata = {3'd0, count};
            default:      prdata = 16'd0;
        endcase
    end

endmodule
