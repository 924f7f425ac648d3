// Post code to the enables of the driver's four segments of 1, 2, 4 and 6 units (POSTS[0] to POSTS[3]).
// The enabled segments' sizes sum to exactly the code: up to 7 in binary on the 1, 2 and 4 segments,
// and from 8 on the 6-segment with the code less 6 in binary, so each code step moves exactly one
// unit. Codes above 13 are held at 13.
module postdecode (
    input  logic [3:0] POST,
    output logic [3:0] POSTS
);

    logic [3:0] held, rest;
    logic       six;

    // Arithmetic rather than a case table: a case statement takes its default on an unknown code, and
    // the reset test would no longer see a POST register left unreset on these lines.
    always_comb begin
        held = (POST > 4'd13) ? 4'd13 : POST;
        six = held >= 4'd8;
        // at most 7 either way, so rest[3] is always 0
        rest = six ? held - 4'd6 : held;
        POSTS = {six, 3'(rest)};
    end

endmodule
