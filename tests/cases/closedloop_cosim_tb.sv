// Closed-loop wrapper of tx_logic run without ngspice, around an ideal comparator in tracking
`timescale 1ps / 1ps

module closedloop_cosim_tb;

    logic        ck312 = 1'b0, rst = 1'b1, cmp = 1'b0;
    logic [21:0] lines;
    logic [4:0]  trim;
    logic [9:0]  result;

    closedloop_cosim #(
        .START_CODE (42),
        .THRESHOLD  (20)
    ) wrapper (
        .INPUTS ({ck312, rst, cmp}),
        .LINES  (lines),
        .TRIM   (trim),
        .RESULT (result)
    );

    always #1600 ck312 = ~ck312;

    // Null at 39.5 with CHOP low; a threshold step below the written code reads as one code higher
    always @(posedge wrapper.wclk)
        cmp = $signed({1'b0, wrapper.logic_top.code}) + (20 - $signed({1'b0, wrapper.logic_top.threshold})) < 40;

    initial begin
        #12000 rst = 1'b0;
        repeat (450) @(posedge wrapper.wclk);
        #1000 $display("result done=%0d fail=%0d code=%0d steps=%0d trim=%b", result[9], result[8], result[7:0],
                       wrapper.logic_top.steps, trim);
        $finish;
    end

endmodule
