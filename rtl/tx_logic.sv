// Logic of the transmitter slice on WCLK, which the 16:8 stage makes from CK312. It serialises DATA, or
// PRBS7 when enabled, runs the bring-up sequencer and the chopped duty search, and decodes the DCC and
// post codes for the analog blocks. RST resets every flop at once, and resetsync releases them together
// on a CK312 edge, since the CMOS divider starts CK312 right after RST falls.
module tx_logic #(
    parameter int SETTLE    = 256,
    parameter int STEP_WAIT = 64,
    parameter int TIMEOUT   = 4096
) (
    input  logic        CK312,
    input  logic        RST,
    input  logic [15:0] DATA,
    input  logic        CMP,
    input  logic [2:0]  ADDR,
    input  logic [7:0]  WDATA,
    input  logic        WE,
    output logic [7:0]  RDATA,
    output logic [7:0]  SER,
    output logic        WCLK,
    output logic        SIGN,
    output logic [6:0]  DCCT,
    output logic [3:0]  DCCB,
    output logic        CHOP,
    output logic [3:0]  POSTS,
    output logic        DRVEN
);

    logic prbs_enable, override_enable, restart, polarity;
    logic [3:0] post;
    logic [7:0] override, code, applied;
    logic start, park, finished, passed;
    logic ready, done, fail, timed_out;
    logic [15:0] pattern, word;
    logic reset;

    resetsync synchroniser (
        .CK312 (CK312),
        .RST   (RST),
        .RESET (reset)
    );

    registers control (
        .WCLK            (WCLK),
        .RST             (reset),
        .ADDR            (ADDR),
        .WDATA           (WDATA),
        .WE              (WE),
        .RDATA           (RDATA),
        .PRBS_ENABLE     (prbs_enable),
        .DRIVER_ENABLE   (DRVEN),
        .OVERRIDE_ENABLE (override_enable),
        .RESTART         (restart),
        .POLARITY        (polarity),
        .POST            (post),
        .OVERRIDE        (override),
        .READY           (ready),
        .DONE            (done),
        .FAIL            (fail),
        .TIMED_OUT       (timed_out),
        .CODE            (code)
    );

    sequencer #(
        .SETTLE  (SETTLE),
        .TIMEOUT (TIMEOUT)
    ) bringup (
        .WCLK      (WCLK),
        .RST       (reset),
        .RESTART   (restart),
        .FINISHED  (finished),
        .PASSED    (passed),
        .START     (start),
        .PARK      (park),
        .READY     (ready),
        .DONE      (done),
        .FAIL      (fail),
        .TIMED_OUT (timed_out)
    );

    dccsearch #(
        .STEP_WAIT (STEP_WAIT)
    ) search (
        .WCLK     (WCLK),
        .RST      (reset),
        .START    (start),
        .PARK     (park),
        .CMP      (CMP),
        .CODE     (code),
        .CHOP     (CHOP),
        .FINISHED (finished),
        .PASSED   (passed)
    );

    // Analog controls
    assign applied = override_enable ? override : code;

    dccdecode trim (
        .CODE (applied),
        .SIGN (SIGN),
        .DCCT (DCCT),
        .DCCB (DCCB)
    );

    postdecode taps (
        .POST  (post),
        .POSTS (POSTS)
    );

    // Data path
    prbs7 source (
        .WCLK (WCLK),
        .RST  (reset),
        .WORD (pattern)
    );

    assign word = (prbs_enable ? pattern : DATA) ^ {16{polarity}};

    ser16to8 serialiser (
        .CK312 (CK312),
        .RST   (reset),
        .WORD  (word),
        .SER   (SER),
        .WCLK  (WCLK)
    );

endmodule
