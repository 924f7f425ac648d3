// Chopped duty search: an 8-step successive-approximation search with CHOP low, then one with CHOP
// high, each step waiting STEP_WAIT cycles and taking the majority of three decisions (raise the code
// when CMP XOR CHOP). Each search must end off the rails with its own decision changing between its
// code and the next, and the two codes may differ by at most 32. The result is their mean.
module dccsearch #(
    parameter int STEP_WAIT = 64
) (
    input  logic       WCLK,
    input  logic       RST,
    input  logic       START,
    input  logic       PARK,
    input  logic       CMP,
    output logic [7:0] CODE,
    output logic       CHOP,
    output logic       FINISHED,
    output logic       PASSED
);

    localparam int WIDTH = $clog2(STEP_WAIT + 3);
    localparam int LAST_SAMPLE = STEP_WAIT + 2;
    localparam logic [7:0] CENTRE = 8'd128;
    // Codes further apart than this mean a faulty sensor. 32 keeps 10 mV of comparator offset inside
    // at the fast corner, where the sensor gives the fewest mV a code.
    localparam logic [8:0] LARGEST_SPREAD = 9'd32;

    typedef enum logic [1:0] {
        IDLE,
        SEARCH,
        CHECK
    } stage_t;

    stage_t stage;
    logic [WIDTH-1:0] count;
    logic [2:0] position;
    logic [7:0] found;
    logic [1:0] votes;
    logic expected;
    logic [7:0] low_code;
    logic low_good;
    logic [7:0] mean;

    logic cmp_first, cmp_held;
    logic raise, decided, last_sample;
    logic [7:0] kept, final_code;
    logic on_rail, good;
    logic [8:0] sum, spread;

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

    // Step decision
    assign raise = cmp_held ^ CHOP;
    assign last_sample = count == WIDTH'(LAST_SAMPLE);
    assign decided = (votes + {1'b0, raise}) >= 2'd2;

    // End of a search
    assign kept = decided ? CODE : found;
    assign final_code = (stage == SEARCH) ? kept : found;
    assign on_rail = kept == 8'd0 || kept == 8'd255;
    assign good = decided == expected;

    // Both codes of an attempt. Each search's null lies between its code and the next, so the mean
    // of the two is rounded half up.
    assign sum = {1'b0, low_code} + {1'b0, final_code} + 9'd1;
    assign spread = (low_code > final_code) ? {1'b0, low_code - final_code} : {1'b0, final_code - low_code};

    always_ff @(posedge WCLK or posedge RST)
        if (RST) begin
            stage <= IDLE;
            count <= '0;
            position <= 3'd7;
            found <= 8'd0;
            votes <= 2'd0;
            expected <= 1'b0;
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
                // Time-out: the last mean, with code 0 shown as the code 1 that the DAC applies
                stage <= IDLE;
                CODE <= (mean == 8'd0) ? 8'd1 : mean;
            end else if (START) begin
                stage <= SEARCH;
                count <= '0;
                votes <= 2'd0;
                position <= 3'd7;
                found <= 8'd0;
                CODE <= CENTRE;
                CHOP <= 1'b0;
            end else if (stage != IDLE) begin
                count <= last_sample ? '0 : count + 1'b1;
                if (count >= WIDTH'(STEP_WAIT) && !last_sample)
                    votes <= votes + {1'b0, raise};
                if (last_sample) begin
                    votes <= 2'd0;
                    if (stage == SEARCH && position != 3'd0) begin
                        found <= kept;
                        position <= position - 1'b1;
                        CODE <= kept | (8'd1 << (position - 1'b1));
                    end else if (stage == SEARCH && !on_rail) begin
                        // The last step gave one side of the bracket, the check step gives the other
                        stage <= CHECK;
                        found <= kept;
                        expected <= !decided;
                        CODE <= decided ? kept + 8'd1 : kept;
                    end else begin
                        // Search over: its code and whether it held
                        if (!CHOP) begin
                            low_code <= final_code;
                            low_good <= stage == CHECK && good;
                            stage <= SEARCH;
                            position <= 3'd7;
                            found <= 8'd0;
                            CODE <= CENTRE;
                            CHOP <= 1'b1;
                        end else begin
                            stage <= IDLE;
                            FINISHED <= 1'b1;
                            PASSED <= low_good && stage == CHECK && good && spread <= LARGEST_SPREAD;
                            mean <= sum[8:1];
                            CODE <= sum[8:1];
                        end
                    end
                end
            end
        end

`ifndef SYNTHESIS
    logic search_chop;
    logic first_cycle;

    assign first_cycle = stage == SEARCH && position == 3'd7 && count == '0;

    always @(posedge WCLK or posedge RST)
        if (!RST) begin
            if (first_cycle)
                search_chop <= CHOP;
            assert (!$isunknown(CODE)) else $error("DCC code unknown");
            assert (stage == IDLE || first_cycle || CHOP == search_chop) else $error("CHOP changed inside a search");
            assert (stage != CHECK || CODE != 8'd0) else $error("check step at code 0");
            assert (!(FINISHED && PASSED) || (CODE != 8'd0 && CODE != 8'd255))
                else $error("calibration passed at a rail, code %0d", CODE);
        end
`endif

endmodule
