// Register block on WCLK: writes take effect on the rising edge with WE high, and RDATA follows ADDR
// without a clock. Writing CONTROL with bit 3 set gives one RESTART pulse and with bit 7 one LOAD pulse,
// and both bits read back as 0. POST holds values above 13 as 13, and STATUS, DCC_CODE, TRACK_STEPS and
// THRESHOLD ignore writes.
module registers (
    input  logic       WCLK,
    input  logic       RST,
    input  logic [3:0] ADDR,
    input  logic [7:0] WDATA,
    input  logic       WE,
    output logic [7:0] RDATA,

    output logic       PRBS_ENABLE,
    output logic       DRIVER_ENABLE,
    output logic       OVERRIDE_ENABLE,
    output logic       RESTART,
    output logic       POLARITY,
    output logic       TRACK_ENABLE,
    output logic       THRESHOLD_OVERRIDE_ENABLE,
    output logic       LOAD,
    output logic [3:0] POST,
    output logic [7:0] OVERRIDE,
    output logic [7:0] INTERVAL,
    output logic [4:0] THRESHOLD_OVERRIDE,

    input  logic       READY,
    input  logic       DONE,
    input  logic       FAIL,
    input  logic       TIMED_OUT,
    input  logic       TRACKING,
    input  logic [7:0] CODE,
    input  logic [7:0] STEPS,
    input  logic [4:0] THRESHOLD
);

    localparam logic [3:0] CONTROL_ADDRESS = 4'd0;
    localparam logic [3:0] POST_ADDRESS = 4'd1;
    localparam logic [3:0] OVERRIDE_ADDRESS = 4'd2;
    localparam logic [3:0] STATUS_ADDRESS = 4'd3;
    localparam logic [3:0] CODE_ADDRESS = 4'd4;
    localparam logic [3:0] INTERVAL_ADDRESS = 4'd5;
    localparam logic [3:0] STEPS_ADDRESS = 4'd6;
    localparam logic [3:0] THRESHOLD_ADDRESS = 4'd7;
    localparam logic [3:0] THRESHOLD_OVERRIDE_ADDRESS = 4'd8;

    // Writes
    always_ff @(posedge WCLK or posedge RST)
        if (RST) begin
            PRBS_ENABLE <= 1'b0;
            DRIVER_ENABLE <= 1'b1;
            OVERRIDE_ENABLE <= 1'b0;
            RESTART <= 1'b0;
            POLARITY <= 1'b0;
            TRACK_ENABLE <= 1'b1;
            THRESHOLD_OVERRIDE_ENABLE <= 1'b0;
            LOAD <= 1'b0;
            POST <= 4'd12;
            OVERRIDE <= 8'd128;
            INTERVAL <= 8'd64;
            THRESHOLD_OVERRIDE <= 5'd16;
        end else begin
            RESTART <= WE && ADDR == CONTROL_ADDRESS && WDATA[3];
            LOAD <= WE && ADDR == CONTROL_ADDRESS && WDATA[7];
            if (WE)
                case (ADDR)
                    CONTROL_ADDRESS: begin
                        PRBS_ENABLE <= WDATA[0];
                        DRIVER_ENABLE <= WDATA[1];
                        OVERRIDE_ENABLE <= WDATA[2];
                        POLARITY <= WDATA[4];
                        TRACK_ENABLE <= WDATA[5];
                        THRESHOLD_OVERRIDE_ENABLE <= WDATA[6];
                    end
                    POST_ADDRESS: POST <= (WDATA > 8'd13) ? 4'd13 : WDATA[3:0];
                    OVERRIDE_ADDRESS: OVERRIDE <= WDATA;
                    INTERVAL_ADDRESS: INTERVAL <= WDATA;
                    THRESHOLD_OVERRIDE_ADDRESS: THRESHOLD_OVERRIDE <= WDATA[4:0];
                    default: ;
                endcase
        end

    // Reads
    always_comb
        case (ADDR)
            CONTROL_ADDRESS: RDATA = {1'b0, THRESHOLD_OVERRIDE_ENABLE, TRACK_ENABLE, POLARITY, 1'b0, OVERRIDE_ENABLE,
                                      DRIVER_ENABLE, PRBS_ENABLE};
            POST_ADDRESS: RDATA = {4'b0000, POST};
            OVERRIDE_ADDRESS: RDATA = OVERRIDE;
            STATUS_ADDRESS: RDATA = {3'b000, TRACKING, TIMED_OUT, FAIL, DONE, READY};
            CODE_ADDRESS: RDATA = CODE;
            INTERVAL_ADDRESS: RDATA = INTERVAL;
            STEPS_ADDRESS: RDATA = STEPS;
            THRESHOLD_ADDRESS: RDATA = {3'b000, THRESHOLD};
            THRESHOLD_OVERRIDE_ADDRESS: RDATA = {3'b000, THRESHOLD_OVERRIDE};
            default: RDATA = 8'h00;
        endcase

`ifndef SYNTHESIS
    always @(posedge WCLK or posedge RST)
        if (!RST)
            assert (POST <= 4'd13) else $error("post code %0d out of range", POST);
`endif

endmodule
