// Icarus testbench of the model's comparator noise: decisions on a still input, and how often two in a
// row agree, counted over three restarts with seeds 1, 2 and 1 again
`timescale 1ps / 1ps

module dcc_sensor_noise_tb;

    localparam int WARM_UP = 10;
    localparam int STROBES = 4000;

    logic wclk = 1'b0;
    logic restart = 1'b0;
    logic cmp;
    int seed = 1;

    dcc_sensor sensor (
        .WCLK       (wclk),
        .CHOP       (1'b0),
        .RESTART    (restart),
        .SEED       (seed),
        .EVENODD_PS (0.0),
        .WEIGHT     (1.0),
        .TSIGN      (1'b1),
        .TMAG       (4'd0),
        .CMP        (cmp)
    );

    task automatic count(input int from_seed, input string label);
        int ones, agree;
        logic last;
        seed = from_seed;
        #100 restart = 1'b1;
        #100 restart = 1'b0;
        ones = 0;
        agree = 0;
        last = 1'b0;
        for (int strobe = 0; strobe < WARM_UP + STROBES; strobe++) begin
            #3000 wclk = 1'b1;
            #1000 if (strobe >= WARM_UP) begin
                ones += cmp;
                agree += (strobe > WARM_UP && cmp == last);
            end
            last = cmp;
            #2200 wclk = 1'b0;
        end
        $display("%s %0d %0d %0d", label, ones, STROBES, agree);
    endtask

    initial begin
        count(1, "ones");
        count(2, "reseeded");
        count(1, "repeated");
        $finish;
    end

endmodule
