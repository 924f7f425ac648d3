// Threshold trim code (5-bit offset binary, 16 adds nothing) to the comparator's sign and magnitude
// lines. Code 0 decodes as code 1, because the magnitude stops at 15.
module thresholddecode (
    input  logic [4:0] CODE,
    output logic       TSIGN,
    output logic [3:0] TMAG
);

    logic [4:0] size;

    assign TSIGN = CODE[4];
    assign size = CODE[4] ? {1'b0, CODE[3:0]} : (CODE == 5'd0) ? 5'd15 : 5'd16 - CODE;
    assign TMAG = size[3:0];

endmodule
