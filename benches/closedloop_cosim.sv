// Simulation-only wrapper of tx_logic for the closed duty loop in ngspice d_cosim (Icarus)
`timescale 1ps / 1ps

// After reset the wrapper writes the tracking registers through the register port and ends with a
// tracking load, so the logic skips its own calibration and tracks from START_CODE with the threshold
// trim held at THRESHOLD. The bridge hands each vector over most significant bit first and the ports in
// their order, so INPUTS[2] is the first node of the d_cosim input list (CK312) and LINES[21] the
// first of the output list (SER[0]). The Icarus shim reads one 32-bit word a port, so no port may be
// wider than 32 bits.
module closedloop_cosim #(
    parameter int          DELAY_PS   = 300,
    parameter int          START_CODE = 128,
    parameter int          THRESHOLD  = 16,
    // E high and O low, so the main mux sends 1010 with the even bit high, as on the trim bench
    parameter logic [15:0] WORD       = 16'h5555,
    // 4 x 1 word clocks, so that the filter's STEP_WAIT alone paces the steps
    parameter int          INTERVAL   = 1
) (
    input  logic [2:0]  INPUTS,
    output logic [21:0] LINES,
    output logic [4:0]  TRIM,
    output logic [9:0]  RESULT
);

    localparam logic [3:0] CONTROL_ADDRESS = 4'd0;
    localparam logic [3:0] OVERRIDE_ADDRESS = 4'd2;
    localparam logic [3:0] INTERVAL_ADDRESS = 4'd5;
    localparam logic [3:0] THRESHOLD_OVERRIDE_ADDRESS = 4'd8;
    // PRBS off, driver on, no override, TRACK_ENABLE, THRESHOLD_OVERRIDE_ENABLE and TRACK_LOAD
    localparam logic [7:0] CONTROL = 8'b1110_0010;

    logic        ck312, rst, cmp;
    logic [7:0]  read_data;
    logic [7:0]  ser;
    logic        wclk, sign, chop, tsign, drven;
    logic [6:0]  dcct;
    logic [3:0]  dccb, tmag, posts;
    logic [3:0]  address = 4'd0;
    logic [7:0]  write_data = 8'd0;
    logic        write_enable = 1'b0;

    assign {ck312, rst, cmp} = INPUTS;

    tx_logic logic_top (
        .CK312 (ck312),
        .RST   (rst),
        .DATA  (WORD),
        .CMP   (cmp),
        .ADDR  (address),
        .WDATA (write_data),
        .WE    (write_enable),
        .RDATA (read_data),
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

    // The delay stands for the synthesised logic's estimated clock-to-Q and routing. It is a property
    // of the logic, not a timing source of the bench.
    assign #(DELAY_PS) LINES = {
        ser[0], ser[1], ser[2], ser[3], ser[4], ser[5], ser[6], ser[7], wclk,
        sign, dcct[0], dcct[1], dcct[2], dcct[3], dcct[4], dcct[5], dcct[6],
        dccb[0], dccb[1], dccb[2], dccb[3], chop
    };
    assign #(DELAY_PS) TRIM = {tsign, tmag[0], tmag[1], tmag[2], tmag[3]};
    assign #(DELAY_PS) RESULT = {logic_top.done, logic_top.fail, logic_top.code};

    // Register writes, one a word clock, changed on the falling edge so they are stable at the rising one
    int cycles = 0;

    always @(posedge wclk) if (!logic_top.reset) cycles++;

    task automatic write_register(input logic [3:0] where, input logic [7:0] value);
        @(negedge wclk);
        address = where;
        write_data = value;
        write_enable = 1'b1;
        @(negedge wclk);
        write_enable = 1'b0;
    endtask

    initial begin
        wait (logic_top.reset === 1'b1);
        wait (logic_top.reset === 1'b0);
        write_register(THRESHOLD_OVERRIDE_ADDRESS, 8'(THRESHOLD));
        write_register(INTERVAL_ADDRESS, 8'(INTERVAL));
        write_register(OVERRIDE_ADDRESS, 8'(START_CODE));
        write_register(CONTROL_ADDRESS, CONTROL);
        $display("closedloop load cycles=%0d code=%0d threshold=%0d time_ps=%0t", cycles, START_CODE, THRESHOLD,
                 $time);
    end

    // Trace of every DAC step and every 16th word clock, flushed at once so that a run of many hours can
    // be followed and a stopped run still leaves its trajectory
    int trace;
    logic [7:0] last_code = 8'd0;
    logic [7:0] last_steps = 8'd0;

    initial begin
        trace = $fopen("closedloop_trace.txt", "w");
        $fdisplay(trace, "# start_code=%0d threshold=%0d word=%h interval=%0d", START_CODE, THRESHOLD, WORD,
                  INTERVAL);
        $fflush(trace);
    end

    always @(negedge wclk) if (!logic_top.reset) begin
        if (logic_top.code != last_code || logic_top.steps != last_steps || cycles % 16 == 0) begin
            $fdisplay(trace, "time_ps=%0t cycles=%0d code=%0d threshold=%0d cmp=%0d steps=%0d done=%0d fail=%0d",
                      $time, cycles, logic_top.code, logic_top.threshold, cmp, logic_top.steps,
                      logic_top.done, logic_top.fail);
            $fflush(trace);
        end
        last_code = logic_top.code;
        last_steps = logic_top.steps;
    end

    always @(posedge logic_top.fail)
        $display("closedloop fail cycles=%0d code=%0d time_ps=%0t", cycles, logic_top.code, $time);

endmodule
