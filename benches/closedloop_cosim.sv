// Simulation-only wrapper of tx_logic for the closed duty loop in ngspice d_cosim (Icarus)
`timescale 1ps / 1ps

// No register is written, so the logic calibrates from reset exactly as on the chip. The bridge hands
// each vector over most significant bit first and the ports in their order, so INPUTS[2] is the first
// node of the d_cosim input list (CK312) and LINES[21] the first of the output list (SER[0]). The
// Icarus shim reads one 32-bit word a port, so no port may be wider than 32 bits.
module closedloop_cosim #(
    parameter int          DELAY_PS = 300,
    // E high and O low, so the main mux sends 1010 with the even bit high, as on the trim bench
    parameter logic [15:0] WORD     = 16'h5555
) (
    input  logic [2:0]  INPUTS,
    output logic [21:0] LINES,
    output logic [4:0]  DRIVER,
    output logic [9:0]  RESULT
);

    logic        ck312, rst, cmp;
    logic [7:0]  read_data;
    logic [7:0]  ser;
    logic        wclk, sign, chop, drven;
    logic [6:0]  dcct;
    logic [3:0]  dccb;
    logic [3:0]  posts;

    assign {ck312, rst, cmp} = INPUTS;

    tx_logic logic_top (
        .CK312 (ck312),
        .RST   (rst),
        .DATA  (WORD),
        .CMP   (cmp),
        .ADDR  (4'd0),
        .WDATA (8'd0),
        .WE    (1'b0),
        .RDATA (read_data),
        .SER   (ser),
        .WCLK  (wclk),
        .SIGN  (sign),
        .DCCT  (dcct),
        .DCCB  (dccb),
        .CHOP  (chop),
        .TSIGN (),
        .TMAG  (),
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
    assign #(DELAY_PS) DRIVER = {
        posts[0], posts[1], posts[2], posts[3], drven
    };
    assign #(DELAY_PS) RESULT = {logic_top.done, logic_top.fail, logic_top.code};

    // Word clocks from the release of reset, counted as the model bench counts them
    int cycles = 0;
    int low_code = -1, high_code = -1, pending_low = -1;

    always @(posedge wclk) if (!rst) cycles++;

    // Each search's code, taken before the edge that ends it
    always @(negedge wclk) if (!rst && logic_top.search.decided && logic_top.search.over) begin
        if (logic_top.search.CHOP) begin
            low_code = pending_low;
            high_code = logic_top.search.final_code;
        end else
            pending_low = logic_top.search.final_code;
    end

    // Trace of every decision, and of every 64th word clock, flushed at once so that a run of many
    // hours can be followed while ngspice holds its own output
    int trace;

    initial trace = $fopen("closedloop_trace.txt", "w");

    always @(negedge wclk) if (!rst && (logic_top.search.decided || cycles % 64 == 0)) begin
        $fdisplay(trace, "cycles=%0d chop=%0d code=%0d decided=%0d raise=%0d time_ps=%0t", cycles, chop,
                  logic_top.search.CODE, logic_top.search.decided, logic_top.search.upward, $time);
        $fflush(trace);
    end

    always @(posedge logic_top.done or posedge logic_top.fail)
        $display("closedloop cycles=%0d code=%0d done=%0d fail=%0d low=%0d high=%0d time_ps=%0t",
                 cycles, logic_top.code, logic_top.done, logic_top.fail, low_code, high_code, $time);

endmodule
