// PRBS7 (x^7 + x^6 + 1) source of one 16-bit word a WCLK cycle, bit 0 being the earliest in time.
// Each edge replaces the word with the next sixteen bits of b[n] = b[n-6] ^ b[n-7], all worked out
// in one cycle from the last seven bits of the current word. SEED gives the first seven bits of the
// stream after reset, least significant bit first, so the default 7'h7F starts with seven ones.
module prbs7 #(
    parameter logic [6:0] SEED = 7'h7F
) (
    input  logic        WCLK,
    input  logic        RST,
    output logic [15:0] WORD
);

    // Sixteen bits that follow seven given ones
    function automatic logic [15:0] following(input logic [6:0] history);
        logic [22:0] stream;
        stream[6:0] = history;
        for (int n = 7; n < 23; n++)
            stream[n] = stream[n - 6] ^ stream[n - 7];
        return stream[22:7];
    endfunction

    // Seed and the nine bits after it
    function automatic logic [15:0] starting(input logic [6:0] seed);
        logic [15:0] stream;
        stream[6:0] = seed;
        for (int n = 7; n < 16; n++)
            stream[n] = stream[n - 6] ^ stream[n - 7];
        return stream;
    endfunction

    always_ff @(posedge WCLK or posedge RST)
        if (RST)
            WORD <= starting(SEED);
        else
            WORD <= following(WORD[15:9]);

endmodule
