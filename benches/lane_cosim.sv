// Simulation-only wrapper of lane_logic for the ngspice d_cosim bridge (Icarus)
`timescale 1ps / 1ps

// The bridge hands a vector over most significant bit first, so the first node of the d_cosim input
// list is CONTROLS[1] (CK312) and the first node of the output list is OUTPUTS[8] (SER[0]).
module lane_cosim #(
    // Clock-to-output of the routed tx_logic in ps, from CK312, at typical (flow/clock_to_output.txt);
    // slotdriver/rtl.py passes those of the run's corner
    parameter int SER_DELAY  = 450,
    parameter int WCLK_DELAY = 813
) (
    input  logic [1:0] CONTROLS,
    output logic [8:0] OUTPUTS
);

    logic [7:0] ser;
    logic       wclk;

    lane_logic logic_top (
        .CK312 (CONTROLS[1]),
        .RST   (CONTROLS[0]),
        .SER   (ser),
        .WCLK  (wclk)
    );

    // The routed logic's own delays, the latest over the bits (a property of the logic, not a timing
    // source of the bench)
    assign #SER_DELAY OUTPUTS[8:1] = {ser[0], ser[1], ser[2], ser[3], ser[4], ser[5], ser[6], ser[7]};
    assign #WCLK_DELAY OUTPUTS[0] = wclk;

endmodule
