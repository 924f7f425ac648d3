// Closed-loop wrapper of tx_logic run without ngspice, around an ideal chopped comparator
`timescale 1ps / 1ps

module closedloop_cosim_tb;

    logic        ck312 = 1'b0, rst = 1'b1, cmp = 1'b0;
    logic [21:0] lines;
    logic [4:0]  driver;
    logic [9:0]  result;

    closedloop_cosim wrapper (
        .INPUTS ({ck312, rst, cmp}),
        .LINES  (lines),
        .DRIVER (driver),
        .RESULT (result)
    );

    always #1600 ck312 = ~ck312;

    // Null between codes 39 and 40, and an offset of two codes that the chop turns around
    always @(posedge wrapper.wclk)
        cmp = (wrapper.logic_top.code < (wrapper.chop ? 8'd42 : 8'd38)) ^ wrapper.chop;

    initial begin
        #12000 rst = 1'b0;
        wait (result[9] || result[8]);
        #1000 $display("result done=%0d fail=%0d code=%0d drven=%0d", result[9], result[8], result[7:0], driver[0]);
        $finish;
    end

endmodule
