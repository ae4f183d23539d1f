`timescale 1ns/1ps

// Two levels reach the ports of every cell, which is where OpenSTA annotates
// activity. A dump of the top level alone would annotate only its ports.
module activity_dump;

    reg [8*1024-1:0] file;
    integer          settle;

    initial begin
        if ($value$plusargs("calibration=%s", file)) begin
            $dumpfile(file);
            $dumpvars(2, mixlock_ctrl);
        end else if ($value$plusargs("lock=%s", file)) begin
            if (!$value$plusargs("settle=%d", settle)) begin
                $display("activity_dump: +lock needs +settle");
                $finish;
            end
            $dumpfile(file);
            @(posedge mixlock_ctrl.locked);
            repeat (settle) @(posedge mixlock_ctrl.clk);
            $dumpvars(2, mixlock_ctrl);
        end
    end

endmodule
