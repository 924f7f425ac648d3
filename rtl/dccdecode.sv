// DCC code (8-bit offset binary) to the dccdac's sign, thermometer and binary lines. Code 0 decodes
// as code 1, because the magnitude stops at 127.
module dccdecode (
    input  logic [7:0] CODE,
    output logic       SIGN,
    output logic [6:0] DCCT,
    output logic [3:0] DCCB
);

    logic [7:0] size;

    assign SIGN = CODE[7];
    assign size = CODE[7] ? {1'b0, CODE[6:0]} : (CODE == 8'd0) ? 8'd127 : 8'd128 - CODE;
    assign DCCB = size[3:0];

    for (genvar line = 0; line < 7; line++) begin : thermometer
        assign DCCT[line] = size[6:4] > 3'(line);
    end

endmodule
