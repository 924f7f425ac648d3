// Post code to the driver's 13 thermometer lines; codes above 13 are held at 13.
module postdecode (
    input  logic [3:0]  POST,
    output logic [12:0] POSTT
);

    logic [3:0] held;

    always_comb begin
        held = (POST > 4'd13) ? 4'd13 : POST;
        for (int line = 0; line < 13; line++)
            POSTT[line] = 4'(line) < held;
    end

endmodule
