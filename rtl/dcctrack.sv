// Threshold trim and background duty tracking after calibration. Once DCC_DONE is set we hold the DAC
// code and run the chopped search on the comparator's threshold trim, whose mean cancels the
// comparator's offset. Tracking then runs with CHOP low while data flows: every interval it moves the
// threshold one trim step down and asks whether the sensor still reads "raise", and if not one step up
// and asks whether it reads "lower", so a firm answer means the null lies more than a code away and
// the DAC code steps by one towards it. A step that would take the code more than TRACK_REACH from the
// accepted code abandons tracking with DCC_FAIL and parks the code at the accepted one.
//
// Mode changes: every change of the applied code restarts the settle, and nothing is judged while
// the DCC override (HOLD) holds the code. The threshold search runs only at the accepted code, which
// is the DAC search's or a loaded one, and a trim that no search found is never used to judge, so
// clearing the threshold override before a threshold search has passed asks for a recalibration.
module dcctrack #(
    parameter int STEP_WAIT        = 64,
    parameter int THRESHOLD_WAIT   = 8,
    parameter int LEAD             = 5,
    parameter int VOTE_CAP         = 95,
    // Two trim steps for a DAC code up to a code from its null, one a search for noise, two to spare
    parameter int THRESHOLD_SPREAD = 6,
    // Spread limit (19) plus the sensor null's largest drift over temperature, 7.7 codes between the
    // cold and slow 42 % tables (the same process and supply), taken as 8
    parameter int TRACK_REACH      = 27
) (
    input  logic       WCLK,
    input  logic       RST,
    input  logic       CMP,
    input  logic       RESTART,
    input  logic       LOAD,
    input  logic       DONE,
    input  logic       ENABLE,
    input  logic       HOLD,
    input  logic [7:0] INTERVAL,
    input  logic [7:0] LOAD_CODE,
    input  logic       THRESHOLD_OVERRIDE_ENABLE,
    input  logic [4:0] THRESHOLD_OVERRIDE,
    input  logic [7:0] SEARCH_CODE,
    input  logic       SEARCH_CHOP,
    output logic [7:0] CODE,
    output logic [7:0] APPLIED,
    output logic       CHOP,
    output logic [4:0] THRESHOLD,
    output logic       ABANDON,
    output logic       RECALIBRATE,
    output logic       TRACKING,
    output logic [7:0] STEPS
);

    localparam logic [4:0] THRESHOLD_CENTRE = 5'd16;
    localparam logic [7:0] LOWEST_CODE = 8'd1;
    localparam logic [7:0] HIGHEST_CODE = 8'd254;
    localparam int SETTLE_WIDTH = $clog2(STEP_WAIT + 1);
    localparam int WAIT_WIDTH = $clog2(THRESHOLD_WAIT + 1);
    localparam int VOTE_WIDTH = $clog2(VOTE_CAP + 1);
    localparam int LEAD_WIDTH = $clog2(LEAD + 1) + 1;
    localparam logic [9:0] ELAPSED_TOP = '1;

    typedef enum logic [2:0] {
        STANDBY,
        SETTLING,
        TRIMMING,
        WAITING,
        ASKING_UP,
        ASKING_DOWN,
        STOPPED
    } state_t;

    state_t state;
    logic [7:0] tracked, accepted, applied_before;
    logic [4:0] trim, base_before;
    logic trim_found, threshold_override_before;
    logic [SETTLE_WIDTH-1:0] settled_for;
    logic [9:0] elapsed;
    logic [WAIT_WIDTH-1:0] waited;
    logic [VOTE_WIDTH-1:0] votes;
    logic signed [LEAD_WIDTH-1:0] lead;

    logic cmp_first, cmp_held;
    logic trim_start, trim_park, trim_chop, trim_finished, trim_passed, trim_failed;
    logic [4:0] trim_code, base;
    logic [9:0] interval_cycles;
    logic moved, rebased, settled, due, asking, voting, judging, decided, firm_raise, firm_lower;
    logic signed [LEAD_WIDTH-1:0] next_lead;
    logic [VOTE_WIDTH-1:0] next_votes;
    logic stepping, upward, at_limit, too_far, walked_off, interrupted, stopping;
    logic [7:0] target;

    // Threshold search, the DAC search's scheme on the 5-bit trim, at the accepted code alone
    assign trim_start = state == SETTLING && settled && !THRESHOLD_OVERRIDE_ENABLE && !trim_found && !interrupted;
    assign trim_park = interrupted || (state == TRIMMING && (HOLD || THRESHOLD_OVERRIDE_ENABLE));

    dccsearch #(
        .WIDTH          (5),
        .AFTER_CHOP     (1'b1),
        .STEP_WAIT      (THRESHOLD_WAIT),
        .LEAD           (LEAD),
        .VOTE_CAP       (VOTE_CAP),
        .LARGEST_SPREAD (THRESHOLD_SPREAD)
    ) threshold_search (
        .WCLK     (WCLK),
        .RST      (RST),
        .START    (trim_start),
        .PARK     (trim_park),
        .CMP      (CMP),
        .CODE     (trim_code),
        .CHOP     (trim_chop),
        .FINISHED (trim_finished),
        .PASSED   (trim_passed)
    );

    // CMP through two flops, as in the search
    always_ff @(posedge WCLK or posedge RST)
        if (RST) begin
            cmp_first <= 1'b0;
            cmp_held <= 1'b0;
        end else begin
            cmp_first <= CMP;
            cmp_held <= cmp_first;
        end

    // Code at the DAC, and its settle. The override's start and end count as changes, and the settle
    // does not run while the override holds.
    assign CODE = (state == STANDBY) ? SEARCH_CODE : tracked;
    assign APPLIED = HOLD ? LOAD_CODE : CODE;
    assign moved = APPLIED != applied_before;
    assign settled = settled_for == SETTLE_WIDTH'(STEP_WAIT) && !moved && !HOLD;

    // Interval of 4 x INTERVAL word clocks (0 acting as 1) from the end of the last question, so steps
    // are at least an interval apart. elapsed holds at its top, above any interval, however long
    // tracking was off.
    assign interval_cycles = {(INTERVAL == 8'd0) ? 8'd1 : INTERVAL, 2'b00};
    assign due = elapsed >= interval_cycles;

    // Sequential vote on CMP with the threshold a step off; CHOP is low, so CMP high asks to raise. A
    // write that moves the threshold in force drops the question, which then starts again and waits
    // for the comparator at the new threshold.
    assign asking = state == ASKING_UP || state == ASKING_DOWN;
    assign voting = waited == WAIT_WIDTH'(THRESHOLD_WAIT);
    assign rebased = base != base_before;
    assign judging = asking && voting && ENABLE && !HOLD && !rebased;
    assign next_lead = cmp_held ? lead + 1'b1 : lead - 1'b1;
    assign next_votes = votes + 1'b1;
    assign firm_raise = next_lead >= LEAD_WIDTH'(LEAD);
    assign firm_lower = next_lead <= -LEAD_WIDTH'(LEAD);
    assign decided = judging && (firm_raise || firm_lower || next_votes >= VOTE_WIDTH'(VOTE_CAP));

    // One step towards the null, none past codes 1 and 254, and none beyond the reach
    assign upward = state == ASKING_UP;
    assign stepping = decided && (upward ? firm_raise : firm_lower);
    assign at_limit = upward ? tracked >= HIGHEST_CODE : tracked <= LOWEST_CODE;
    assign target = upward ? tracked + 8'd1 : tracked - 8'd1;
    assign too_far = (target > accepted ? target - accepted : accepted - target) > 8'(TRACK_REACH);
    assign walked_off = stepping && !at_limit && too_far;

    // Clearing the threshold override with no trim found leaves nothing to judge with
    assign RECALIBRATE = threshold_override_before && !THRESHOLD_OVERRIDE_ENABLE && !trim_found
                         && (state == WAITING || asking) && !RESTART && !LOAD;
    assign interrupted = RESTART || LOAD || RECALIBRATE;

    // DCC_FAIL comes on the same edge as the park, and only where the state machine parks
    assign trim_failed = state == TRIMMING && !HOLD && !THRESHOLD_OVERRIDE_ENABLE && trim_finished && !trim_passed;
    assign stopping = (trim_failed || walked_off) && !interrupted;
    assign ABANDON = stopping;

    always_ff @(posedge WCLK or posedge RST)
        if (RST) begin
            state <= STANDBY;
            tracked <= 8'd128;
            accepted <= 8'd128;
            applied_before <= 8'd128;
            base_before <= THRESHOLD_CENTRE;
            trim <= THRESHOLD_CENTRE;
            trim_found <= 1'b0;
            threshold_override_before <= 1'b0;
            settled_for <= '0;
            elapsed <= '0;
            waited <= '0;
            votes <= '0;
            lead <= '0;
            STEPS <= 8'd0;
        end else begin
            applied_before <= APPLIED;
            base_before <= base;
            threshold_override_before <= THRESHOLD_OVERRIDE_ENABLE;
            if (moved || HOLD)
                settled_for <= '0;
            else if (!settled)
                settled_for <= settled_for + 1'b1;
            if (elapsed != ELAPSED_TOP)
                elapsed <= elapsed + 10'd1;

            if (RESTART || RECALIBRATE) begin
                state <= STANDBY;
                trim <= THRESHOLD_CENTRE;
                trim_found <= 1'b0;
                STEPS <= 8'd0;
            end else if (LOAD) begin
                // The loaded code is the accepted one, and a trim found stays
                state <= SETTLING;
                tracked <= LOAD_CODE;
                accepted <= LOAD_CODE;
                settled_for <= '0;
                STEPS <= 8'd0;
            end else if (stopping) begin
                state <= STOPPED;
                tracked <= accepted;
                waited <= '0;
                votes <= '0;
                lead <= '0;
            end else
                case (state)
                    // The DAC search ends on a confirmation code, so the filter settles at the accepted code first
                    STANDBY:
                        if (DONE) begin
                            state <= SETTLING;
                            tracked <= SEARCH_CODE;
                            accepted <= SEARCH_CODE;
                            settled_for <= '0;
                            STEPS <= 8'd0;
                        end
                    SETTLING:
                        if (settled) begin
                            if (THRESHOLD_OVERRIDE_ENABLE || trim_found) begin
                                state <= WAITING;
                                elapsed <= '0;
                            end else
                                state <= TRIMMING;
                        end
                    // The override stops the search: a DCC override until its release and a new settle,
                    // a threshold override for good
                    TRIMMING:
                        if (HOLD)
                            state <= SETTLING;
                        else if (THRESHOLD_OVERRIDE_ENABLE) begin
                            state <= WAITING;
                            elapsed <= '0;
                        end else if (trim_finished) begin
                            state <= WAITING;
                            trim <= trim_code;
                            trim_found <= 1'b1;
                            elapsed <= '0;
                        end
                    WAITING:
                        if (ENABLE && settled && due) begin
                            state <= ASKING_UP;
                            waited <= '0;
                            votes <= '0;
                            lead <= '0;
                        end
                    ASKING_UP, ASKING_DOWN:
                        if (!ENABLE || HOLD || rebased)
                            state <= WAITING;
                        else if (!voting)
                            waited <= waited + 1'b1;
                        else if (!decided) begin
                            votes <= next_votes;
                            lead <= next_lead;
                        end else begin
                            waited <= '0;
                            votes <= '0;
                            lead <= '0;
                            if (upward && !stepping)
                                state <= ASKING_DOWN;
                            else begin
                                state <= WAITING;
                                elapsed <= '0;
                                if (stepping && !at_limit) begin
                                    tracked <= target;
                                    if (STEPS != 8'hFF)
                                        STEPS <= STEPS + 8'd1;
                                end
                            end
                        end
                    default: ;
                endcase
        end

    // Lines to the chop switches and the threshold trim. The DAC search's chopped mean cancels any fixed
    // threshold but not one that changes between its two halves, so it runs at the centre code and
    // the threshold override acts from DCC_DONE on.
    assign base = THRESHOLD_OVERRIDE_ENABLE ? THRESHOLD_OVERRIDE : trim;
    assign CHOP = (state == STANDBY) ? SEARCH_CHOP : (state == TRIMMING) ? trim_chop : 1'b0;
    assign TRACKING = (state == WAITING || asking) && ENABLE && !HOLD;

    always_comb
        case (state)
            STANDBY: THRESHOLD = THRESHOLD_CENTRE;
            TRIMMING: THRESHOLD = trim_code;
            ASKING_UP: THRESHOLD = (base == 5'd0) ? base : base - 5'd1;
            ASKING_DOWN: THRESHOLD = (base == 5'd31) ? base : base + 5'd1;
            default: THRESHOLD = base;
        endcase

`ifndef SYNTHESIS
    always @(posedge WCLK or posedge RST)
        if (!RST) begin
            assert (!$isunknown(CODE) && !$isunknown(THRESHOLD)) else $error("tracking lines unknown");
            assert (!asking || !CHOP) else $error("tracking judged with CHOP high");
            assert (!judging || THRESHOLD_OVERRIDE_ENABLE || trim_found || RECALIBRATE)
                else $error("tracking judged with a threshold trim that no search found");
            assert (!(trim_start || state == TRIMMING) || tracked == accepted)
                else $error("threshold search at code %0d, away from the accepted %0d", tracked, accepted);
            assert (state == STANDBY || (tracked > accepted ? tracked - accepted : accepted - tracked) <= 8'(TRACK_REACH))
                else $error("tracked code %0d beyond reach of the accepted %0d", tracked, accepted);
            assert (state != STOPPED || tracked == accepted) else $error("stopped with the code unparked");
        end
`endif

endmodule
