// Reset of the logic on CK312: asserted with RST at once, released on the second CK312 rise after RST
// falls. div2cmos starts CK312 within a fraction of a nanosecond of the release, sooner than the
// routed reset tree reaches every flop, so an asynchronous release would let some flops take the
// first edge and others not. Two stages keep WCLK's phase against CK312 as it was.
module resetsync (
    input  logic CK312,
    input  logic RST,
    output logic RESET
);

    logic first;

    always_ff @(posedge CK312 or posedge RST)
        if (RST)
            {RESET, first} <= 2'b11;
        else
            {RESET, first} <= {first, 1'b0};

endmodule
