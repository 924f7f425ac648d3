// Register block on WCLK: writes take effect on the rising edge with WE high, and RDATA follows ADDR
// without a clock. Writing CONTROL with bit 3 set gives one RESTART pulse and the bit reads back as 0.
// POST holds values above 13 as 13, and STATUS and DCC_CODE ignore writes.
module registers (
    input  logic       WCLK,
    input  logic       RST,
    input  logic [2:0] ADDR,
    input  logic [7:0] WDATA,
    input  logic       WE,
    output logic [7:0] RDATA,

    output logic       PRBS_ENABLE,
    output logic       DRIVER_ENABLE,
    output logic       OVERRIDE_ENABLE,
    output logic       RESTART,
    output logic       POLARITY,
    output logic [3:0] POST,
    output logic [7:0] OVERRIDE,

    input  logic       READY,
    input  logic       DONE,
    input  logic       FAIL,
    input  logic       TIMED_OUT,
    input  logic [7:0] CODE
);

    localparam logic [2:0] CONTROL_ADDRESS = 3'd0;
    localparam logic [2:0] POST_ADDRESS = 3'd1;
    localparam logic [2:0] OVERRIDE_ADDRESS = 3'd2;
    localparam logic [2:0] STATUS_ADDRESS = 3'd3;
    localparam logic [2:0] CODE_ADDRESS = 3'd4;

    // Writes
    always_ff @(posedge WCLK or posedge RST)
        if (RST) begin
            PRBS_ENABLE <= 1'b0;
            DRIVER_ENABLE <= 1'b1;
            OVERRIDE_ENABLE <= 1'b0;
            RESTART <= 1'b0;
            POLARITY <= 1'b0;
            POST <= 4'd12;
            OVERRIDE <= 8'd128;
        end else begin
            RESTART <= WE && ADDR == CONTROL_ADDRESS && WDATA[3];
            if (WE)
                case (ADDR)
                    CONTROL_ADDRESS: begin
                        PRBS_ENABLE <= WDATA[0];
                        DRIVER_ENABLE <= WDATA[1];
                        OVERRIDE_ENABLE <= WDATA[2];
                        POLARITY <= WDATA[4];
                    end
                    POST_ADDRESS: POST <= (WDATA > 8'd13) ? 4'd13 : WDATA[3:0];
                    OVERRIDE_ADDRESS: OVERRIDE <= WDATA;
                    default: ;
                endcase
        end

    // Reads
    always_comb
        case (ADDR)
            CONTROL_ADDRESS: RDATA = {3'b000, POLARITY, 1'b0, OVERRIDE_ENABLE, DRIVER_ENABLE, PRBS_ENABLE};
            POST_ADDRESS: RDATA = {4'b0000, POST};
            OVERRIDE_ADDRESS: RDATA = OVERRIDE;
            STATUS_ADDRESS: RDATA = {4'b0000, TIMED_OUT, FAIL, DONE, READY};
            CODE_ADDRESS: RDATA = CODE;
            default: RDATA = 8'h00;
        endcase

`ifndef SYNTHESIS
    always @(posedge WCLK or posedge RST)
        if (!RST)
            assert (POST <= 4'd13) else $error("post code %0d out of range", POST);
`endif

endmodule
