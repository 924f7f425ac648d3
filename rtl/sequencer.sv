// Bring-up sequencer on WCLK. After reset (or a restart request) it waits SETTLE cycles, starts
// calibration attempts until one passes (DONE) or the cycle count from reset reaches TIMEOUT, when it
// parks the code and flags FAIL and TIMED_OUT. Either way it then stays in the run state with READY set.
// In that state the tracking can still give up (ABANDON), which swaps DONE for FAIL, and a tracking
// load (LOAD) ends any calibration at once with DONE set. A DCC override (HOLD) during the settle or
// the search parks the search, since the code it judges is not applied, and its release restarts
// calibration from the settle.
module sequencer #(
    parameter int SETTLE  = 256,
    parameter int TIMEOUT = 4096
) (
    input  logic WCLK,
    input  logic RST,
    input  logic RESTART,
    input  logic LOAD,
    input  logic HOLD,
    input  logic ABANDON,
    input  logic FINISHED,
    input  logic PASSED,
    output logic START,
    output logic PARK,
    output logic READY,
    output logic DONE,
    output logic FAIL,
    output logic TIMED_OUT
);

    localparam int WIDTH = $clog2(TIMEOUT + 1);
    localparam int SETTLE_LAST = (SETTLE > 0) ? SETTLE - 1 : 0;

    typedef enum logic [1:0] {
        SETTLING,
        CALIBRATING,
        RUNNING,
        HELD
    } state_t;

    state_t state;
    logic [WIDTH-1:0] cycles;
    logic expiring, holding, released;

    assign holding = HOLD && (state == SETTLING || state == CALIBRATING) && !RESTART && !LOAD;
    assign released = state == HELD && !HOLD && !RESTART && !LOAD;

    // Cycles from reset, or from a restart or a release, held at TIMEOUT
    always_ff @(posedge WCLK or posedge RST)
        if (RST)
            cycles <= '0;
        else if (RESTART || released)
            cycles <= '0;
        else if (cycles != WIDTH'(TIMEOUT))
            cycles <= cycles + 1'b1;

    always_ff @(posedge WCLK or posedge RST)
        if (RST) begin
            state <= SETTLING;
            START <= 1'b0;
            DONE <= 1'b0;
            FAIL <= 1'b0;
            TIMED_OUT <= 1'b0;
        end else begin
            START <= 1'b0;
            if (RESTART) begin
                state <= SETTLING;
                DONE <= 1'b0;
                FAIL <= 1'b0;
                TIMED_OUT <= 1'b0;
            end else if (LOAD) begin
                state <= RUNNING;
                DONE <= 1'b1;
                FAIL <= 1'b0;
                TIMED_OUT <= 1'b0;
            end else if (holding)
                state <= HELD;
            else
                case (state)
                    HELD:
                        if (released)
                            state <= SETTLING;
                    SETTLING:
                        if (cycles == WIDTH'(SETTLE_LAST)) begin
                            state <= CALIBRATING;
                            START <= 1'b1;
                        end
                    CALIBRATING:
                        if (FINISHED && PASSED) begin
                            state <= RUNNING;
                            DONE <= 1'b1;
                        end else if (expiring) begin
                            state <= RUNNING;
                            FAIL <= 1'b1;
                            TIMED_OUT <= 1'b1;
                        end else if (FINISHED)
                            START <= 1'b1;
                    default:
                        if (ABANDON) begin
                            DONE <= 1'b0;
                            FAIL <= 1'b1;
                        end
                endcase
        end

    assign READY = state == RUNNING;

    // The search parks its code on the edge that sets FAIL, so STATUS and DCC_CODE never disagree. It
    // stops on the edge that the override or a restart is seen, since a search left running could
    // finish on the edge that ends the new settle count and pass its stale result.
    assign expiring = state == CALIBRATING && !RESTART && !LOAD && !HOLD && cycles == WIDTH'(TIMEOUT - 1);
    assign PARK = (expiring && !(FINISHED && PASSED)) || holding || RESTART;

`ifndef SYNTHESIS
    always @(posedge WCLK or posedge RST)
        if (!RST) begin
            assert (!(DONE && FAIL)) else $error("DCC_DONE and DCC_FAIL both set");
            assert (!(state == CALIBRATING && cycles >= WIDTH'(TIMEOUT)))
                else $error("calibration still running %0d cycles after reset", cycles);
        end
`endif

endmodule
