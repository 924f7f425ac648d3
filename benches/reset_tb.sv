// tx_logic from power-up: every flop starts unknown, RST is asserted and released, and each output
// bit is printed after the release and again after 16 word clocks, RDATA at every address.
`timescale 1ps / 1ps

module reset_tb;

    logic ck312 = 1'b0;
    logic rst;
    logic running = 1'b0;
    logic [3:0] address = 4'd0;
    logic [7:0] rdata, ser;
    logic wclk, sign, chop, drven, tsign;
    logic [6:0] dcct;
    logic [3:0] dccb;
    logic [3:0] posts;
    logic [3:0] tmag;

    tx_logic dut (
        .CK312 (ck312),
        .RST   (rst),
        .DATA  (16'h5A3C),
        .CMP   (1'b0),
        .ADDR  (address),
        .WDATA (8'h00),
        .WE    (1'b0),
        .RDATA (rdata),
        .SER   (ser),
        .WCLK  (wclk),
        .SIGN  (sign),
        .DCCT  (dcct),
        .DCCB  (dccb),
        .CHOP  (chop),
        .TSIGN (tsign),
        .TMAG  (tmag),
        .POSTS (posts),
        .DRVEN (drven)
    );

    always #1600 if (running) ck312 = ~ck312;

    task automatic show(input string when);
        $display("%s SER %b", when, ser);
        $display("%s WCLK %b", when, wclk);
        $display("%s SIGN %b", when, sign);
        $display("%s DCCT %b", when, dcct);
        $display("%s DCCB %b", when, dccb);
        $display("%s CHOP %b", when, chop);
        $display("%s TSIGN %b", when, tsign);
        $display("%s TMAG %b", when, tmag);
        $display("%s POSTS %b", when, posts);
        $display("%s DRVEN %b", when, drven);
        for (int index = 0; index < 16; index++) begin
            address = 4'(index);
            #10 $display("%s RDATA%0d %b", when, index, rdata);
        end
    endtask

    // CK312 stands still during reset, as the CMOS divider holds it low
    initial begin
        #1000 rst = 1'b1;
        #5000 rst = 1'b0;
        #1000 show("released");
        running = 1'b1;
        repeat (16) @(posedge wclk);
        #1000 show("running");
        $display("end");
        $finish;
    end

endmodule
