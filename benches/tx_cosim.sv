// Simulation-only wrapper of tx_logic for the ngspice d_cosim bridge in the lane bench (Icarus)
`timescale 1ps / 1ps

// The bridge hands each vector over most significant bit first and the ports in their order, so
// INPUTS[2] is the first node of the d_cosim input list (CK312), DATA_OUT[8] the first of the output
// list (SER[0]) and CONTROL_OUT[0] the last (DRVEN). The Icarus shim reads one 32-bit word a port,
// so no port may be wider than 32 bits.
module tx_cosim #(
    parameter int         SETTLE     = 256,
    parameter logic [7:0] CODE       = 8'd128,
    // Clock-to-output of the routed logic in ps, from CK312, at typical (flow/clock_to_output.txt);
    // slotdriver/rtl.py passes those of the lane's corner
    parameter int         SER_DELAY  = 450,
    parameter int         WCLK_DELAY = 813
) (
    input  logic [2:0]  INPUTS,
    output logic [8:0]  DATA_OUT,
    output logic [17:0] CONTROL_OUT
);

    localparam logic [7:0] CONTROL = 8'b0000_0111;  // PRBS, driver and DCC override enabled

    logic        ck312, rst, cmp;
    logic [3:0]  address;
    logic [7:0]  write_data, read_data;
    logic        write_enable;
    logic [1:0]  step;
    logic [7:0]  ser;
    logic        wclk, sign, chop, drven;
    logic [6:0]  dcct;
    logic [3:0]  dccb;
    logic [3:0]  posts;

    assign {ck312, rst, cmp} = INPUTS;

    // Register writer standing for the switch: CONTROL first, so that PRBS data leaves as early as it
    // can, then DCC_OVERRIDE. The override's reset value equals the search's reset code (128), so the
    // DCC lines still go from their reset code straight to CODE.
    always_ff @(posedge wclk or posedge rst)
        if (rst)
            step <= '0;
        else if (step != 2'd2)
            step <= step + 2'd1;

    always_comb begin
        write_enable = step != 2'd2;
        address = step == 2'd0 ? 4'd0 : 4'd2;
        write_data = step == 2'd0 ? CONTROL : CODE;
    end

    tx_logic #(.SETTLE(SETTLE)) logic_top (
        .CK312 (ck312),
        .RST   (rst),
        .DATA  (16'h0000),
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
        .TSIGN (),
        .TMAG  (),
        .POSTS (posts),
        .DRVEN (drven)
    );

    // The delays are the routed logic's own, the latest over the bits (a property of the logic, not a
    // timing source of the bench). The static controls leave their flops after WCLK, so they take
    // WCLK's delay; they settle over many word clocks and nothing in the lane samples them.
    assign #SER_DELAY DATA_OUT[8:1] = {ser[0], ser[1], ser[2], ser[3], ser[4], ser[5], ser[6], ser[7]};
    assign #WCLK_DELAY DATA_OUT[0] = wclk;

    // Static controls
    // d_cosim holds every output at 0 in the operating point, so each line leaves XORed with its reset
    // level and the deck inverts the lines that reset high. The operating point then has the reset
    // code (128), post code 12 and the driver enabled, as the chip has while RST is held, and the
    // line holds its reset level until the logic's first delayed value arrives rather than going x.
    localparam logic [17:0] RESET_LEVELS = {1'b1, 7'b0, 4'b0, 1'b0, 4'b0111, 1'b1};

    logic [17:0] controls;
    logic [17:0] held = RESET_LEVELS;

    assign controls = {
        sign, dcct[0], dcct[1], dcct[2], dcct[3], dcct[4], dcct[5], dcct[6],
        dccb[0], dccb[1], dccb[2], dccb[3], chop,
        posts[0], posts[1], posts[2], posts[3], drven
    };
    always @(controls) held <= #WCLK_DELAY controls;
    assign CONTROL_OUT = held ^ RESET_LEVELS;

endmodule
