// tx_logic's duty calibration on the model, from reset to DCC_DONE or DCC_FAIL, +runs times (default
// once) with the sensor's noise seeded from +seed, +seed + 1 and so on. CK312 stands still while RST
// is asserted, as the CMOS divider holds it, and the word clocks are counted from the release.
// STATUS and DCC_CODE are read through the register port.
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
    logic wclk, sign, chop, cmp, sensed, drven;
    logic restart = 1'b0;
    int stuck = -1;
    int seed = 1;
    int runs = 1;
    logic [6:0] dcct;
    logic [3:0] dccb;
    logic [3:0] posts;
    real evenodd_ps;

    int cycles = 0;
    int chop_changes = 0;
    int attempts = 0;
    int rejected = 0;
    int low_code = -1;
    int high_code = -1;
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
        .POSTS (posts),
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
        .RESTART    (restart),
        .SEED       (seed),
        .EVENODD_PS (evenodd_ps),
        .CMP        (sensed)
    );

    // +stuck=0 or +stuck=1 holds the comparator's output at that level
    assign cmp = (stuck < 0) ? sensed : stuck[0];

    always #(HALF_PERIOD_PS) if (running) ck312 = ~ck312;

    // Word clocks after the release, status read after each edge
    always @(posedge wclk) if (!rst) begin
        cycles++;
        #1;
        if (chop != chop_before)
            chop_changes++;
        chop_before = chop;
        if (logic_top.finished) begin
            attempts++;
            if (!logic_top.passed)
                rejected++;
        end
        if (trace != 0)
            $display("trace %0d code %0d evenodd %0.2f chop %b cmp %b", cycles, logic_top.code, evenodd_ps, chop, cmp);
    end

    // The two searches' codes of the last finished attempt, taken before the edge that ends each search
    int pending_low = -1;

    always @(negedge wclk) if (!rst && logic_top.search.decided && logic_top.search.over) begin
        if (logic_top.search.CHOP) begin
            low_code = pending_low;
            high_code = logic_top.search.final_code;
        end else
            pending_low = logic_top.search.final_code;
    end

    // A word clock that never starts would otherwise run forever
    initial begin
        #1;
        #(4.0 * HALF_PERIOD_PS * (LIMIT + 128) * runs);
        $fatal(1, "dcc_top: no result after %0d word clocks of time a run", LIMIT + 128);
    end

    initial begin
        logic done, fail;
        trace = $test$plusargs("trace");
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("runs=%d", runs));
        void'($value$plusargs("stuck=%d", stuck));
        if (stuck > 1)
            $fatal(1, "dcc_top: +stuck must be 0 or 1");
        if (runs < 1)
            $fatal(1, "dcc_top: +runs must be at least 1");

        for (int run = 0; run < runs; run++) begin
            #100 rst = 1'b1;
            restart = 1'b1;
            cycles = 0;
            chop_changes = 0;
            attempts = 0;
            rejected = 0;
            low_code = -1;
            high_code = -1;
            pending_low = -1;
            chop_before = 1'b0;
            address = STATUS_ADDRESS;
            #(10 * HALF_PERIOD_PS) rst = 1'b0;
            restart = 1'b0;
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
            $display("dcc run=%0d seed=%0d cycles=%0d code=%0d done=%0d fail=%0d chop_changes=%0d low=%0d high=%0d attempts=%0d rejected=%0d",
                     run, seed, fail ? TIMEOUT + 1 : cycles, rdata, done, fail, chop_changes, low_code, high_code,
                     attempts, rejected);

            // Clock held low, as in reset, before the next run
            @(negedge ck312);
            running = 1'b0;
            seed++;
        end
        $finish;
    end

endmodule
