// Icarus testbench of the model's sensor: a step of even/odd just after strobe 19, CHOP high after strobe 39,
// threshold code 20 after strobe 49
`timescale 1ps / 1ps

module dcc_sensor_tb;

    logic wclk = 1'b0;
    logic chop = 1'b0;
    logic cmp;
    real evenodd_ps = 0.0;
    logic tsign = 1'b1;
    logic [3:0] tmag = 4'd0;

    dcc_sensor sensor (
        .WCLK       (wclk),
        .CHOP       (chop),
        .RESTART    (1'b0),
        .SEED       (1),
        .EVENODD_PS (evenodd_ps),
        .WEIGHT     (1.0),
        .TSIGN      (tsign),
        .TMAG       (tmag),
        .CMP        (cmp)
    );

    initial begin
        for (int cycle = 0; cycle < 60; cycle++) begin
            #3200 wclk = 1'b1;
            #1 evenodd_ps = (cycle >= 19) ? 10.0 : 0.0;
            chop = cycle >= 39;
            tmag = (cycle >= 49) ? 4'd4 : 4'd0;
            #999 $display("sensor %0d %0.3f %0.9f %b", cycle, $realtime, sensor.second_mv, cmp);
            #2200 wclk = 1'b0;
        end
        $finish;
    end

endmodule
