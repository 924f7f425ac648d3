// Reset of the logic on CK312: asserted with RST at once, released on the second CK312 rise after RST
// falls for the CK312 flops (RESET), and on the third for the WCLK flops (WORD_RESET). div2cmos starts
// CK312 within a fraction of a nanosecond of the release, sooner than the routed reset tree reaches
// every flop, so an asynchronous release would let some flops take the first edge and others not. Two
// stages keep WCLK's phase against CK312 as it was. WCLK is held high until RESET falls and first
// rises two CK312 edges later, so the WCLK flops released on the edge between see the same first
// edge, and their own reset tree can be delayed past the deeper WCLK clock tree without taking time
// from the CK312 flops' recovery.
module resetsync (
    input  logic CK312,
    input  logic RST,
    output logic RESET,
    output logic WORD_RESET
);

    logic first, second;

    // second copies RESET, so that no reset net also feeds a flop's data
    always_ff @(posedge CK312 or posedge RST)
        if (RST)
            {WORD_RESET, second, RESET, first} <= 4'b1111;
        else
            {WORD_RESET, second, RESET, first} <= {second, first, first, 1'b0};

endmodule
