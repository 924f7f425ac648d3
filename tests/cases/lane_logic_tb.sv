// Icarus testbench of prbs7 and lane_logic, dumping words and SER for tests/test_rtl.py
`timescale 1ps / 1ps

module lane_logic_tb;

    parameter logic [6:0] SEED = 7'h7F;
    localparam int WORDS = 24;
    localparam int CYCLES = 48;

    logic       ck312 = 1'b0;
    logic       rst = 1'b0;
    logic       running = 1'b0;
    logic       wclk_alone = 1'b0;
    logic [15:0] word;
    logic [7:0] ser;
    logic       wclk;

    prbs7 #(.SEED(SEED)) source (
        .WCLK (wclk_alone),
        .RST  (rst),
        .WORD (word)
    );

    lane_logic dut (
        .CK312 (ck312),
        .RST   (rst),
        .SER   (ser),
        .WCLK  (wclk)
    );

    // CK312 stands still during reset, as the CMOS divider holds it low
    always #1600 if (running) ck312 = ~ck312;

    // The standalone source gets its own clock, so that it is tested apart from the divider
    initial begin
        #100 rst = 1'b1;
        #5000 $display("reset %h %b %h", ser, wclk, word);
        rst = 1'b0;
        #700 running = 1'b1;

        fork
            for (int index = 0; index < WORDS; index++) begin
                #500 $display("word %0d %h", index, word);
                #2700 wclk_alone = 1'b1;
                #3200 wclk_alone = 1'b0;
            end
            for (int cycle = 0; cycle < CYCLES; cycle++) begin
                @(posedge ck312);
                #1600 $display("ser %0d %h %b", cycle, ser, wclk);
            end
        join
        $finish;
    end

endmodule
