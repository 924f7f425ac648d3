// Threshold trim and background duty tracking after calibration. Once DCC_DONE is set we hold the DAC
// code and run the chopped search on the comparator's threshold trim, whose mean cancels the
// comparator's offset. Tracking then runs with CHOP low while data flows: every interval it moves the
// threshold one trim step down and asks whether the sensor still reads "raise", and if not one step up
// and asks whether it reads "lower", so a firm answer means the null lies more than a code away and
// the DAC code steps by one towards it. A step that would take the code more than TRACK_REACH from the
// accepted code abandons tracking with DCC_FAIL and parks the code at the accepted one.
module dcctrack #(
    parameter int STEP_WAIT        = 64,
    parameter int THRESHOLD_WAIT   = 8,
    parameter int LEAD             = 5,
    parameter int VOTE_CAP         = 95,
    // Two trim steps for a DAC code up to a code from its null, one a search for noise, two to spare
    parameter int THRESHOLD_SPREAD = 6,
    // Spread limit (23) plus the null's drift over temperature (10, not yet measured on this DAC)
    parameter int TRACK_REACH      = 33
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
    output logic       CHOP,
    output logic [4:0] THRESHOLD,
    output logic       ABANDON,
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
    logic [7:0] tracked, accepted;
    logic [4:0] trim;
    logic [SETTLE_WIDTH-1:0] settled_for;
    logic [9:0] elapsed;
    logic [WAIT_WIDTH-1:0] waited;
    logic [VOTE_WIDTH-1:0] votes;
    logic signed [LEAD_WIDTH-1:0] lead;

    logic cmp_first, cmp_held;
    logic trim_start, trim_park, trim_chop, trim_finished, trim_passed;
    logic [4:0] trim_code, base;
    logic [9:0] interval_cycles;
    logic settled, due, asking, voting, decided, firm_raise, firm_lower;
    logic signed [LEAD_WIDTH-1:0] next_lead;
    logic [VOTE_WIDTH-1:0] next_votes;
    logic stepping, upward, at_limit, too_far, abandon;
    logic [7:0] target;

    // Threshold search, the DAC search's scheme on the 5-bit trim
    assign trim_start = state == SETTLING && settled && !THRESHOLD_OVERRIDE_ENABLE && !RESTART && !LOAD;
    assign trim_park = RESTART || LOAD;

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

    // Interval of 4 x INTERVAL word clocks, 0 acting as 1
    assign interval_cycles = {(INTERVAL == 8'd0) ? 8'd1 : INTERVAL, 2'b00};
    assign settled = settled_for == SETTLE_WIDTH'(STEP_WAIT);
    assign due = elapsed + 10'd1 >= interval_cycles;

    // Sequential vote on CMP with the threshold a step off; CHOP is low, so CMP high asks to raise
    assign asking = state == ASKING_UP || state == ASKING_DOWN;
    assign voting = waited == WAIT_WIDTH'(THRESHOLD_WAIT);
    assign next_lead = cmp_held ? lead + 1'b1 : lead - 1'b1;
    assign next_votes = votes + 1'b1;
    assign firm_raise = next_lead >= LEAD_WIDTH'(LEAD);
    assign firm_lower = next_lead <= -LEAD_WIDTH'(LEAD);
    assign decided = asking && voting && (firm_raise || firm_lower || next_votes >= VOTE_WIDTH'(VOTE_CAP));

    // One step towards the null, none past codes 1 and 254, and none beyond the reach
    assign upward = state == ASKING_UP;
    assign stepping = decided && (upward ? firm_raise : firm_lower);
    assign at_limit = upward ? tracked >= HIGHEST_CODE : tracked <= LOWEST_CODE;
    assign target = upward ? tracked + 8'd1 : tracked - 8'd1;
    assign too_far = (target > accepted ? target - accepted : accepted - target) > 8'(TRACK_REACH);
    assign abandon = (state == TRIMMING && trim_finished && !trim_passed) || (stepping && !at_limit && too_far);
    assign ABANDON = abandon && !RESTART && !LOAD;

    always_ff @(posedge WCLK or posedge RST)
        if (RST) begin
            state <= STANDBY;
            tracked <= 8'd128;
            accepted <= 8'd128;
            trim <= THRESHOLD_CENTRE;
            settled_for <= '0;
            elapsed <= '0;
            waited <= '0;
            votes <= '0;
            lead <= '0;
            STEPS <= 8'd0;
        end else if (RESTART) begin
            state <= STANDBY;
            trim <= THRESHOLD_CENTRE;
            STEPS <= 8'd0;
        end else if (LOAD) begin
            // The code moves at once, so the filter settles before the first judgement
            state <= WAITING;
            tracked <= LOAD_CODE;
            accepted <= LOAD_CODE;
            settled_for <= '0;
            elapsed <= '0;
            STEPS <= 8'd0;
        end else begin
            if (!settled)
                settled_for <= settled_for + 1'b1;
            if (elapsed != 10'h3FF)
                elapsed <= elapsed + 10'd1;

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
                        if (THRESHOLD_OVERRIDE_ENABLE)
                            state <= WAITING;
                        else
                            state <= TRIMMING;
                        elapsed <= '0;
                    end
                TRIMMING:
                    if (trim_finished) begin
                        if (trim_passed) begin
                            state <= WAITING;
                            trim <= trim_code;
                            elapsed <= '0;
                        end else
                            state <= STOPPED;
                    end
                WAITING:
                    if (ENABLE && !HOLD && settled && due) begin
                        state <= ASKING_UP;
                        elapsed <= '0;
                        waited <= '0;
                        votes <= '0;
                        lead <= '0;
                    end
                ASKING_UP, ASKING_DOWN:
                    if (!ENABLE || HOLD)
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
                        if (stepping && !at_limit && too_far) begin
                            state <= STOPPED;
                            tracked <= accepted;
                        end else if (stepping && !at_limit) begin
                            state <= WAITING;
                            tracked <= target;
                            settled_for <= '0;
                            if (STEPS != 8'hFF)
                                STEPS <= STEPS + 8'd1;
                        end else if (upward && !stepping)
                            state <= ASKING_DOWN;
                        else
                            state <= WAITING;
                    end
                default: ;
            endcase
        end

    // Lines to the DAC, the chop switches and the threshold trim
    assign base = THRESHOLD_OVERRIDE_ENABLE ? THRESHOLD_OVERRIDE : trim;
    assign CODE = (state == STANDBY) ? SEARCH_CODE : tracked;
    assign CHOP = (state == STANDBY) ? SEARCH_CHOP : (state == TRIMMING) ? trim_chop : 1'b0;
    assign TRACKING = (state == WAITING || asking) && ENABLE && !HOLD;

    always_comb
        case (state)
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
            assert (state == STANDBY || (tracked > accepted ? tracked - accepted : accepted - tracked) <= 8'(TRACK_REACH))
                else $error("tracked code %0d beyond reach of the accepted %0d", tracked, accepted);
        end
`endif

endmodule
