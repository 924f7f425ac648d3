// 16:8 stage on CK312 and the /2 flop that makes WCLK from it. A word launched on the rising edge of
// WCLK is taken on the next rising edge of CK312, one whole CK312 period later, while WCLK is high.
// That edge sends word bits 0..7 to SER and keeps bits 8..15, which follow on the edge after, and
// SER[0] is always the earliest bit of its cycle. WCLK resets high, so the first CK312 edge after
// reset already sends the reset word of the WCLK logic.
module ser16to8 (
    input  logic        CK312,
    input  logic        RST,
    input  logic [15:0] WORD,
    output logic [7:0]  SER,
    output logic        WCLK
);

    logic [7:0] upper;
    logic       load;

    // Divider, and a copy of it for the byte select. WCLK's own flop drives nothing but the WCLK
    // output, so that synthesis cannot put the select's fanout buffers between that flop and the clock.
    always_ff @(posedge CK312 or posedge RST)
        if (RST) begin
            WCLK <= 1'b1;
            load <= 1'b1;
        end else begin
            WCLK <= ~WCLK;
            load <= ~load;
        end

    // Word capture and byte select
    always_ff @(posedge CK312 or posedge RST)
        if (RST) begin
            SER <= '0;
            upper <= '0;
        end else if (load) begin
            SER <= WORD[7:0];
            upper <= WORD[15:8];
        end else begin
            SER <= upper;
        end

endmodule
