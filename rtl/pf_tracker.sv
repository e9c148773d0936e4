// Slope tracker: DIR for the even-bit correction cells.
// On each CLK rising edge we compare the code just registered, D(n), with the one before it,
// D(n-1). DIR goes high when the code rose, low when it fell, and holds when the two are equal.
// After reset the first code only loads the comparison register, so DIR keeps its reset value
// (rising) until two codes have been seen.
`timescale 1ns/1ps

module pf_tracker (
    input  logic       CLK,
    input  logic       RSTN,
    input  logic [4:0] D,
    output logic       DIR
);

    logic [4:0] previous;
    logic       primed;

    always_ff @(posedge CLK or negedge RSTN) begin
        if (!RSTN) begin
            previous <= 5'd0;
            primed   <= 1'b0;
            DIR      <= 1'b1;
        end else begin
            previous <= D;
            primed   <= 1'b1;
            if (primed && D > previous)
                DIR <= 1'b1;
            else if (primed && D < previous)
                DIR <= 1'b0;
        end
    end

endmodule
