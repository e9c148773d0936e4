// The slope tracker with one input and one output vector, as ngspice's d_cosim passes them.
`timescale 1ns/1ps

module pf_tracker_cosim (
    input  logic [6:0] PINS,  // CLK, RSTN, D[4:0]
    output logic [0:0] FLAG   // DIR
);

    pf_tracker tracker (
        .CLK  (PINS[6]),
        .RSTN (PINS[5]),
        .D    (PINS[4:0]),
        .DIR  (FLAG[0])
    );

endmodule
