`timescale 1ns / 1ps

module ctrl_timing_tb;

    localparam real TCLK = 166.667;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       dh = 1'b1;
    logic       dl = 1'b1;
    logic       track1_n, track2_n, xfer2, conv1, conv2, dvalid;
    logic [9:0] dout;
    logic [17:0] raw;

    rajca_ctrl ctrl (.*);

    always #(TCLK / 2) clk = ~clk;

    initial begin
        $monitor("%0.3f %b %b %b %b %b %b %b %b %0d", $realtime, clk, rst_n, track1_n, track2_n, xfer2, conv1,
                 conv2, dvalid, ctrl.cycle);
        repeat (3) @(posedge clk);
        #20 rst_n = 1'b1;
        repeat (40) @(posedge clk);
        #1 $finish;
    end

endmodule
