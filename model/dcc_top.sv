// tx_logic's duty calibration on the model, from reset to DCC_DONE or DCC_FAIL. CK312 stands still
// while RST is asserted, as the CMOS divider holds it, and the word clocks are counted from the
// release. STATUS and DCC_CODE are read through the register port.
`timescale 1ps / 1ps

module dcc_top #(
    parameter int SETTLE = 256
);

    localparam real HALF_PERIOD_PS = 1600.0;
    localparam int TIMEOUT = 4096;
    localparam int LIMIT = TIMEOUT + 16;
    localparam logic [2:0] STATUS_ADDRESS = 3'd3;
    localparam logic [2:0] CODE_ADDRESS = 3'd4;

    logic ck312 = 1'b0;
    logic rst = 1'b0;
    logic running = 1'b0;
    logic [2:0] address = STATUS_ADDRESS;
    logic [7:0] rdata, ser;
    logic wclk, sign, chop, cmp, drven;
    logic [6:0] dcct;
    logic [3:0] dccb;
    logic [12:0] postt;
    real evenodd_ps;

    int cycles = 0;
    int chop_changes = 0;
    int trace = 0;
    logic chop_before = 1'b0;

    tx_logic #(
        .SETTLE (SETTLE)
    ) logic_top (
        .CK312 (ck312),
        .RST   (rst),
        .DATA  (16'h0000),
        .CMP   (cmp),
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
        .POSTT (postt),
        .DRVEN (drven)
    );

    dcc_clock buffer (
        .SIGN       (sign),
        .DCCT       (dcct),
        .DCCB       (dccb),
        .EVENODD_PS (evenodd_ps)
    );

    dcc_sensor sensor (
        .WCLK       (wclk),
        .CHOP       (chop),
        .EVENODD_PS (evenodd_ps),
        .CMP        (cmp)
    );

    always #(HALF_PERIOD_PS) if (running) ck312 = ~ck312;

    // A word clock that never starts would otherwise run forever
    initial begin
        #(4.0 * HALF_PERIOD_PS * (LIMIT + 64));
        $fatal(1, "dcc_top: no result after %0d word clocks of time", LIMIT + 64);
    end

    // Word clocks after the release, status read after each edge
    always @(posedge wclk) if (!rst) begin
        cycles++;
        #1;
        if (chop != chop_before)
            chop_changes++;
        chop_before = chop;
        if (trace != 0)
            $display("trace %0d code %0d evenodd %0.2f chop %b cmp %b", cycles, logic_top.code, evenodd_ps, chop, cmp);
    end

    initial begin
        logic done, fail;
        trace = $test$plusargs("trace");
        #100 rst = 1'b1;
        #(10 * HALF_PERIOD_PS) rst = 1'b0;
        #(HALF_PERIOD_PS / 2) running = 1'b1;

        do begin
            @(posedge wclk);
            #2;
            done = rdata[1];
            fail = rdata[2];
        end while (!done && !fail && cycles < LIMIT);

        // A failed calibration counts one word clock past the time-out
        if (fail && cycles != TIMEOUT)
            $error("dcc_top: DCC_FAIL after %0d word clocks, not at the time-out", cycles);
        address = CODE_ADDRESS;
        #10;
        $display("dcc cycles=%0d code=%0d done=%0d fail=%0d chop_changes=%0d", fail ? TIMEOUT + 1 : cycles, rdata,
                 done, fail, chop_changes);
        $finish;
    end

endmodule
