// Icarus testbench of tx_logic's register port and decoders, printing for tests/test_logic.py
`timescale 1ps / 1ps

module tx_logic_tb;

    logic ck312 = 1'b0;
    logic rst = 1'b0;
    logic running = 1'b0;
    logic [3:0] address = 4'd0;
    logic [7:0] wdata = 8'h00;
    logic we = 1'b0;
    logic [15:0] data = 16'hC3A5;
    logic [7:0] rdata, ser;
    logic wclk, sign, chop, drven, tsign;
    logic [6:0] dcct;
    logic [3:0] dccb;
    logic [3:0] posts;
    logic [3:0] tmag;
    logic [3:0] decoder_post = 4'd0;
    logic [3:0] decoder_posts;

    tx_logic #(
        .SETTLE (8)
    ) dut (
        .CK312 (ck312),
        .RST   (rst),
        .DATA  (data),
        .CMP   (1'b0),
        .ADDR  (address),
        .WDATA (wdata),
        .WE    (we),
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

    // The post decoder on its own, for the codes 14 and 15 that the register never passes
    postdecode decoder (
        .POST  (decoder_post),
        .POSTS (decoder_posts)
    );

    always #1600 if (running) ck312 = ~ck312;

    task automatic write(input logic [3:0] where, input logic [7:0] value);
        @(negedge wclk);
        address = where;
        wdata = value;
        we = 1'b1;
        @(negedge wclk);
        we = 1'b0;
    endtask

    task automatic read(input string label, input logic [3:0] where);
        address = where;
        #10 $display("%s %0d %h", label, where, rdata);
    endtask

    // Word clocks until STATUS shows DCC_FAIL, at most limit
    task automatic wait_for_fail(input int limit, output int cycles);
        cycles = 0;
        address = 4'd3;
        while (rdata[2] !== 1'b1 && cycles < limit) begin
            @(posedge wclk);
            #10 cycles++;
        end
    endtask

    initial begin
        #100 rst = 1'b1;
        #5000 rst = 1'b0;

        // Reset values, with CK312 still stopped
        for (int index = 0; index < 16; index++)
            read("reset", 4'(index));
        $display("lines %b %b %h %b %b %h %b", sign, dcct, dccb, posts, chop, ser, drven);
        $display("trimlines %b %b", tsign, tmag);

        #700 running = 1'b1;
        repeat (4) @(posedge wclk);

        // DCC lines through the override, every code
        write(4'd0, 8'b0000_0110);
        for (int code = 0; code < 256; code++) begin
            write(4'd2, 8'(code));
            read("override", 4'd2);
            $display("dcc %0d %b %b %b", code, sign, dcct, dccb);
        end

        // Post lines, every value an 8-bit write can hold up to 20
        for (int post = 0; post <= 20; post++) begin
            write(4'd1, 8'(post));
            read("post", 4'd1);
            $display("posts %0d %b", post, posts);
        end
        write(4'd1, 8'd255);
        read("post", 4'd1);
        $display("posts 255 %b", posts);
        for (int post = 0; post < 16; post++) begin
            decoder_post = 4'(post);
            #10 $display("decode %0d %b", post, decoder_posts);
        end

        // Control bits back, restart reads as 0, status and code ignore writes
        write(4'd0, 8'b1111_1101);
        read("control", 4'd0);
        $display("drven %b", drven);
        write(4'd0, 8'b0000_0010);
        read("control", 4'd0);
        $display("drven %b", drven);
        write(4'd3, 8'hFF);
        read("status", 4'd3);
        write(4'd4, 8'h5A);
        read("code", 4'd4);

        // Tracking registers: interval read back (0 as 0), the read-only ones and unused addresses
        // ignore writes, and the threshold override keeps 5 bits
        write(4'd5, 8'd0);
        read("interval", 4'd5);
        write(4'd5, 8'd200);
        read("interval", 4'd5);
        write(4'd6, 8'h33);
        read("steps", 4'd6);
        write(4'd7, 8'h0F);
        read("threshold", 4'd7);
        write(4'd8, 8'hFF);
        read("threshold_override", 4'd8);
        for (int index = 9; index < 16; index++) begin
            write(4'(index), 8'hA5);
            read("unused", 4'(index));
        end

        // Before DCC_DONE the threshold stays at 16 whatever the override holds
        write(4'd8, 8'd3);
        write(4'd0, 8'b0100_0010);
        read("standby_threshold", 4'd7);
        $display("standby_trim %b %b", tsign, tmag);

        // Words on SER: DATA, then DATA inverted, then PRBS7
        for (int mode = 0; mode < 3; mode++) begin
            write(4'd0, mode == 0 ? 8'b0000_0010 : mode == 1 ? 8'b0001_0010 : 8'b0000_0011);
            repeat (4) @(posedge wclk);
            for (int cycle = 0; cycle < 16; cycle++) begin
                @(posedge ck312);
                #1000 $display("ser %0d %h %b", mode, ser, wclk);
            end
        end
        // With CMP held low both searches end on a rail, so calibration times out, then again after a restart
        for (int run = 0; run < 2; run++) begin
            int cycles;
            wait_for_fail(5000, cycles);
            $display("timeout %0d %h %0d", run, rdata, cycles);
            read("parked", 4'd4);
            if (run == 0) begin
                write(4'd0, 8'b0000_1010);
                @(posedge wclk);
                read("restarted", 4'd3);
            end
        end
        // A tracking load after the time-out: the override code is taken, DONE set, FAIL and time-out clear.
        // No trim has been found, so the threshold search runs at the loaded code, where CMP held low
        // fails it and the code stays parked there.
        write(4'd2, 8'd77);
        write(4'd0, 8'b1010_0010);
        @(posedge wclk);
        read("loaded", 4'd3);
        read("loaded", 4'd4);
        read("loaded", 4'd0);
        begin
            int cycles;
            wait_for_fail(2000, cycles);
            read("trimfail", 4'd3);
            read("trimfail", 4'd4);
        end

        // The threshold override drives the trim lines from DCC_DONE on; the DAC search runs at 16
        for (int code = 0; code < 32; code++) begin
            write(4'd8, 8'(code));
            write(4'd0, 8'b0100_0010);
            read("threshold_applied", 4'd7);
            $display("trim %0d %b %b", code, tsign, tmag);
        end
        write(4'd8, 8'd16);
        write(4'd0, 8'b0010_0010);
        read("control", 4'd0);
        $display("end");
        $finish;
    end

endmodule
