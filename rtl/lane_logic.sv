// Logic of the first lane, a PRBS7 word source on WCLK feeding the 16:8 stage on CK312.
// The 16:8 stage also divides CK312 by two to make WCLK, so the only clock that enters is CK312 and
// no signal crosses between unrelated clocks. RST is asynchronous because the CMOS divider holds
// CK312 low while it is asserted.
module lane_logic (
    input  logic       CK312,
    input  logic       RST,
    output logic [7:0] SER,
    output logic       WCLK
);

    logic [15:0] word;

    prbs7 source (
        .WCLK (WCLK),
        .RST  (RST),
        .WORD (word)
    );

    ser16to8 serialiser (
        .CK312 (CK312),
        .RST   (RST),
        .WORD  (word),
        .SER   (SER),
        .WCLK  (WCLK)
    );

endmodule
