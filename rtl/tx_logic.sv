// Logic of the transmitter slice on WCLK, which the 16:8 stage makes from CK312. It serialises DATA, or
// PRBS7 when enabled, runs the bring-up sequencer, the chopped duty search, the threshold search and
// the background duty tracking, and decodes the DCC, threshold and post codes for the analog blocks.
// RST resets every flop at once, and resetsync releases the CK312 flops on one CK312 edge and the
// WCLK flops on the next, before WCLK's first rise.
module tx_logic #(
    parameter int SETTLE    = 256,
    parameter int STEP_WAIT = 64,
    parameter int TIMEOUT   = 4096
) (
    input  logic        CK312,
    input  logic        RST,
    input  logic [15:0] DATA,
    input  logic        CMP,
    input  logic [3:0]  ADDR,
    input  logic [7:0]  WDATA,
    input  logic        WE,
    output logic [7:0]  RDATA,
    output logic [7:0]  SER,
    output logic        WCLK,
    output logic        SIGN,
    output logic [6:0]  DCCT,
    output logic [3:0]  DCCB,
    output logic        CHOP,
    output logic        TSIGN,
    output logic [3:0]  TMAG,
    output logic [3:0]  POSTS,
    output logic        DRVEN
);

    logic prbs_enable, override_enable, restart, polarity;
    logic track_enable, threshold_override_enable, load;
    logic [3:0] post;
    logic [7:0] override, code, applied, interval, steps, search_code;
    logic [4:0] threshold_override, threshold;
    logic start, park, finished, passed, search_chop;
    logic ready, done, fail, timed_out, tracking, abandon, recalibrate, restarting;
    logic [15:0] pattern, word;
    logic reset, word_reset;

    resetsync synchroniser (
        .CK312      (CK312),
        .RST        (RST),
        .RESET      (reset),
        .WORD_RESET (word_reset)
    );

    registers control (
        .WCLK                      (WCLK),
        .RST                       (word_reset),
        .ADDR                      (ADDR),
        .WDATA                     (WDATA),
        .WE                        (WE),
        .RDATA                     (RDATA),
        .PRBS_ENABLE               (prbs_enable),
        .DRIVER_ENABLE             (DRVEN),
        .OVERRIDE_ENABLE           (override_enable),
        .RESTART                   (restart),
        .POLARITY                  (polarity),
        .TRACK_ENABLE              (track_enable),
        .THRESHOLD_OVERRIDE_ENABLE (threshold_override_enable),
        .LOAD                      (load),
        .POST                      (post),
        .OVERRIDE                  (override),
        .INTERVAL                  (interval),
        .THRESHOLD_OVERRIDE        (threshold_override),
        .READY                     (ready),
        .DONE                      (done),
        .FAIL                      (fail),
        .TIMED_OUT                 (timed_out),
        .TRACKING                  (tracking),
        .CODE                      (code),
        .STEPS                     (steps),
        .THRESHOLD                 (threshold)
    );

    // A restart asked for in CONTROL, or by the tracker when the threshold override is cleared before
    // any threshold search has passed
    assign restarting = restart || recalibrate;

    sequencer #(
        .SETTLE  (SETTLE),
        .TIMEOUT (TIMEOUT)
    ) bringup (
        .WCLK      (WCLK),
        .RST       (word_reset),
        .RESTART   (restarting),
        .LOAD      (load),
        .HOLD      (override_enable),
        .ABANDON   (abandon),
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
        .RST      (word_reset),
        .START    (start),
        .PARK     (park || load),
        .CMP      (CMP),
        .CODE     (search_code),
        .CHOP     (search_chop),
        .FINISHED (finished),
        .PASSED   (passed)
    );

    dcctrack #(
        .STEP_WAIT (STEP_WAIT)
    ) tracker (
        .WCLK                      (WCLK),
        .RST                       (word_reset),
        .CMP                       (CMP),
        .RESTART                   (restart),
        .LOAD                      (load),
        .DONE                      (done),
        .ENABLE                    (track_enable),
        .HOLD                      (override_enable),
        .INTERVAL                  (interval),
        .LOAD_CODE                 (override),
        .THRESHOLD_OVERRIDE_ENABLE (threshold_override_enable),
        .THRESHOLD_OVERRIDE        (threshold_override),
        .SEARCH_CODE               (search_code),
        .SEARCH_CHOP               (search_chop),
        .CODE                      (code),
        .APPLIED                   (applied),
        .CHOP                      (CHOP),
        .THRESHOLD                 (threshold),
        .ABANDON                   (abandon),
        .RECALIBRATE               (recalibrate),
        .TRACKING                  (tracking),
        .STEPS                     (steps)
    );

    // Analog controls
    dccdecode trim (
        .CODE (applied),
        .SIGN (SIGN),
        .DCCT (DCCT),
        .DCCB (DCCB)
    );

    thresholddecode comparator_trim (
        .CODE  (threshold),
        .TSIGN (TSIGN),
        .TMAG  (TMAG)
    );

    postdecode taps (
        .POST  (post),
        .POSTS (POSTS)
    );

    // Data path
    prbs7 source (
        .WCLK (WCLK),
        .RST  (word_reset),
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
