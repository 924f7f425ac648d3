// Lane wrapper of tx_logic run without ngspice: the register writer's lines after reset
`timescale 1ps / 1ps

module tx_cosim_tb;

    logic        ck312 = 1'b0, rst = 1'b1, cmp = 1'b0;
    logic [31:0] outputs;

    tx_cosim #(.CODE(8'd68)) wrapper (
        .INPUTS      ({ck312, rst, cmp}),
        .DATA_OUT    (outputs[31:23]),
        .CONTROL_OUT (outputs[22:0])
    );

    always #1600 ck312 = ~ck312;

    // The lines as d_cosim hands them over first, before any delayed value
    initial #1 $display("start %b", outputs);

    // One line a WCLK cycle, from the release of reset on
    initial begin
        #10000 rst = 1'b0;
        repeat (12) begin
            repeat (2) @(posedge ck312);
            #1000 $display("lines %b", outputs);
        end
        $finish;
    end

endmodule
