// Chopped search. A WIDTH-step successive-approximation search with CHOP low, then one with CHOP
// high, bracket the comparator's null in each chop state; the code applied is the mean of the two.
// Every decision waits STEP_WAIT cycles, then takes comparator votes until one side leads by LEAD or
// VOTE_CAP votes are in, so a noisy comparator is outvoted where the input is small and a clear input
// costs only LEAD votes. A search holds only if its decision is confirmed one whole code outside its
// bracket on both sides, where a noisy vote still has a code of margin; a failed confirmation moves
// the bracket by one code, at most MOVES times. The DAC search runs it on the 8-bit DCC code, and
// the threshold search on the comparator's 5-bit trim.
module dccsearch #(
    parameter int WIDTH          = 8,
    // The threshold trim adds to the comparator's input after the chop switches, as its offset does,
    // so CHOP leaves its sense alone and a higher code pushes CMP high. A higher DCC code pulls the
    // sensor's input down, and CHOP swaps it.
    parameter bit AFTER_CHOP     = 1'b0,
    parameter int STEP_WAIT      = 64,
    parameter int LEAD           = 5,
    parameter int VOTE_CAP       = 95,
    parameter int MOVES          = 3,
    // Codes further apart than this mean a faulty sensor. The limit holds the offsets the model bench
    // runs at every corner, the larger of 10 mV and 4 sigma of the comparator's measured 1.12 mV, at
    // fast, where the sensor gives the fewest mV a code: 10 mV a side spread the fast 50 % table's
    // searches 19.7 codes (1.01 mV a code), and 3 codes more cover a bracket moved by noise.
    parameter int LARGEST_SPREAD = 23
) (
    input  logic       WCLK,
    input  logic       RST,
    input  logic       START,
    input  logic       PARK,
    input  logic       CMP,
    output logic [WIDTH-1:0] CODE,
    output logic       CHOP,
    output logic       FINISHED,
    output logic       PASSED
);

    localparam logic [WIDTH-1:0] CENTRE = WIDTH'(1) << (WIDTH - 1);
    localparam logic [WIDTH-1:0] TOP = '1;
    // A bracket's lower code must leave a confirmation code inside 1..TOP-1 on both sides
    localparam logic [WIDTH-1:0] LOWEST_BRACKET = WIDTH'(2);
    localparam logic [WIDTH-1:0] HIGHEST_BRACKET = TOP - WIDTH'(3);
    localparam int POSITION_WIDTH = $clog2(WIDTH);
    localparam logic [POSITION_WIDTH-1:0] FIRST = POSITION_WIDTH'(WIDTH - 1);
    localparam int WAIT_WIDTH = $clog2(STEP_WAIT + 1);
    localparam int VOTE_WIDTH = $clog2(VOTE_CAP + 1);
    localparam int LEAD_WIDTH = $clog2(LEAD + 1) + 1;
    localparam int MOVE_WIDTH = $clog2(MOVES + 1);

    typedef enum logic [1:0] {
        IDLE,
        SEARCH,
        BELOW,
        ABOVE
    } stage_t;

    stage_t stage;
    logic [WAIT_WIDTH-1:0] waited;
    logic [VOTE_WIDTH-1:0] votes;
    logic signed [LEAD_WIDTH-1:0] lead;
    logic [POSITION_WIDTH-1:0] position;
    logic [WIDTH-1:0] found;
    logic [MOVE_WIDTH-1:0] moves;
    logic [WIDTH-1:0] low_code;
    logic low_good;
    logic [WIDTH-1:0] mean;

    logic cmp_first, cmp_held;
    logic raise, voting, decided, upward;
    logic signed [LEAD_WIDTH-1:0] next_lead;
    logic [VOTE_WIDTH-1:0] next_votes;
    logic [WIDTH-1:0] kept, final_code;
    logic in_range, can_move, over, good;
    logic [WIDTH:0] sum;
    logic [WIDTH-1:0] mean_code;
    logic [WIDTH:0] spread;

    // CMP comes from the comparator's own latch and can resolve late on a tiny input, so it passes
    // two flops before the search looks at it.
    always_ff @(posedge WCLK or posedge RST)
        if (RST) begin
            cmp_first <= 1'b0;
            cmp_held <= 1'b0;
        end else begin
            cmp_first <= CMP;
            cmp_held <= cmp_first;
        end

    // Sequential vote
    assign raise = AFTER_CHOP ? !cmp_held : cmp_held ^ CHOP;
    assign voting = waited == WAIT_WIDTH'(STEP_WAIT);
    assign next_lead = raise ? lead + 1'b1 : lead - 1'b1;
    assign next_votes = votes + 1'b1;
    assign decided = voting && (next_lead >= LEAD_WIDTH'(LEAD) || next_lead <= -LEAD_WIDTH'(LEAD)
                                || next_votes >= VOTE_WIDTH'(VOTE_CAP));
    assign upward = next_lead > 0;

    // Bracket [found, found + 1], with the SAR step being decided in it
    assign kept = (stage == SEARCH && upward) ? CODE : found;
    assign in_range = kept >= LOWEST_BRACKET && kept <= HIGHEST_BRACKET;
    assign can_move = moves != MOVE_WIDTH'(MOVES);

    // Whether this decision ends the search, and whether the search held
    always_comb begin
        over = 1'b0;
        good = 1'b0;
        case (stage)
            SEARCH: over = position == '0 && !in_range;
            BELOW: over = !upward && !(can_move && found > LOWEST_BRACKET);
            ABOVE: begin
                good = !upward;
                over = !upward || !(can_move && found < HIGHEST_BRACKET);
            end
            default: ;
        endcase
    end

    // Each search's null lies between its code and the next, so the mean of the two nulls is
    // (low + high + 1) / 2, a whole code when low + high is odd. When it is even the mean lies
    // halfway and we take the lower code: the chopped mean on the fast corner's bent 42 % law already
    // sits up to 0.74 code above the null at 10 mV of offset, and the upper code put it 1.33 away.
    // Two searches on the bottom rail give 0, which is applied as 1.
    assign final_code = (stage == SEARCH) ? kept : found;
    assign sum = {1'b0, low_code} + {1'b0, final_code} + (WIDTH + 1)'(1);
    assign mean_code = (sum[WIDTH:1] == '0) ? WIDTH'(1) : sum[WIDTH:1];
    assign spread = (low_code > final_code) ? {1'b0, low_code - final_code} : {1'b0, final_code - low_code};

    always_ff @(posedge WCLK or posedge RST)
        if (RST) begin
            stage <= IDLE;
            waited <= '0;
            votes <= '0;
            lead <= '0;
            position <= FIRST;
            found <= '0;
            moves <= '0;
            low_code <= CENTRE;
            low_good <= 1'b0;
            mean <= CENTRE;
            CODE <= CENTRE;
            CHOP <= 1'b0;
            FINISHED <= 1'b0;
            PASSED <= 1'b0;
        end else begin
            FINISHED <= 1'b0;
            if (PARK) begin
                // Time-out: the last mean, which is never code 0
                stage <= IDLE;
                CODE <= mean;
            end else if (START) begin
                stage <= SEARCH;
                waited <= '0;
                votes <= '0;
                lead <= '0;
                position <= FIRST;
                found <= '0;
                moves <= '0;
                CODE <= CENTRE;
                CHOP <= 1'b0;
            end else if (stage != IDLE) begin
                if (!voting)
                    waited <= waited + 1'b1;
                else if (!decided) begin
                    votes <= next_votes;
                    lead <= next_lead;
                end else begin
                    waited <= '0;
                    votes <= '0;
                    lead <= '0;
                    if (over && !CHOP) begin
                        // CHOP-low search over, the CHOP-high one starts
                        low_code <= final_code;
                        low_good <= good;
                        stage <= SEARCH;
                        position <= FIRST;
                        found <= '0;
                        moves <= '0;
                        CODE <= CENTRE;
                        CHOP <= 1'b1;
                    end else if (over) begin
                        stage <= IDLE;
                        FINISHED <= 1'b1;
                        PASSED <= low_good && good && spread <= (WIDTH + 1)'(LARGEST_SPREAD);
                        mean <= mean_code;
                        CODE <= mean_code;
                    end else
                        case (stage)
                            SEARCH: begin
                                found <= kept;
                                if (position != '0) begin
                                    position <= position - 1'b1;
                                    CODE <= kept | (WIDTH'(1) << (position - 1'b1));
                                end else begin
                                    stage <= BELOW;
                                    CODE <= kept - WIDTH'(1);
                                end
                            end
                            // Below the bracket the decision must be to raise, else it moves down
                            BELOW:
                                if (upward) begin
                                    stage <= ABOVE;
                                    CODE <= found + WIDTH'(2);
                                end else begin
                                    moves <= moves + 1'b1;
                                    found <= found - WIDTH'(1);
                                    CODE <= found - WIDTH'(2);
                                end
                            // Above it, to lower, else it moves up and is confirmed again from below
                            default: begin
                                moves <= moves + 1'b1;
                                found <= found + WIDTH'(1);
                                stage <= BELOW;
                                CODE <= found;
                            end
                        endcase
                end
            end
        end

`ifndef SYNTHESIS
    logic search_chop;
    logic first_cycle;

    assign first_cycle = stage == SEARCH && position == FIRST && waited == '0;

    always @(posedge WCLK or posedge RST)
        if (!RST) begin
            if (first_cycle)
                search_chop <= CHOP;
            assert (!$isunknown(CODE)) else $error("search code unknown");
            assert (stage == IDLE || first_cycle || CHOP == search_chop) else $error("CHOP changed inside a search");
            assert (!(stage == BELOW || stage == ABOVE) || (CODE >= WIDTH'(1) && CODE < TOP))
                else $error("confirmation at code %0d, outside 1..%0d", CODE, TOP - 1'b1);
            assert (!(FINISHED && PASSED) || (CODE != '0 && CODE != TOP))
                else $error("calibration passed at a rail, code %0d", CODE);
        end
`endif

endmodule
