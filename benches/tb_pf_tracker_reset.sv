// pf_tracker's DIR around reset, with CLK and D unknown or toggling
`timescale 1ns/1ps

module tb_pf_tracker_reset;

    logic       clk = 1'bx;
    logic       rstn = 1'bx;
    logic [4:0] d = 5'bx;
    wire        dir;

    pf_tracker dut (.CLK(clk), .RSTN(rstn), .D(d), .DIR(dir));

    integer checks = 0;
    integer unknown = 0;
    integer wrong = 0;
    integer n;

    task automatic check(input string when, input logic want);
        checks = checks + 1;
        if ($isunknown(dir)) begin
            unknown = unknown + 1;
            $display("DIR is %b %s (t = %0.3f ns)", dir, when, $realtime);
        end else if (dir !== want) begin
            wrong = wrong + 1;
            $display("DIR is %b %s, %b expected (t = %0.3f ns)", dir, when, want, $realtime);
        end
    endtask

    task automatic cycle(input logic [4:0] code);
        #0.3 d = code;
        #1.7 clk = 1'b0;
        #2.0 clk = 1'b1;
    endtask

    initial begin
        // reset with CLK and D unknown
        #1.0 rstn = 1'b0;
        #0.1 check("after RSTN falls, CLK and D unknown", 1);

        // CLK toggling, D unknown
        for (n = 0; n < 4; n = n + 1) begin
            #1.0 clk = 1'b1;
            #0.1 check("in reset, CLK rising, D unknown", 1);
            #1.0 clk = 1'b0;
        end

        // CLK toggling, D toggling, then D unknown again with CLK unknown
        for (n = 0; n < 6; n = n + 1) begin
            #0.5 d = 5'(n * 11);
            #0.5 clk = 1'b1;
            #0.1 check("in reset, CLK and D toggling", 1);
            #1.0 clk = 1'b0;
        end
        d = 5'bx;
        clk = 1'bx;
        #1.0 check("in reset, CLK and D unknown again", 1);

        // release just after an edge, then a falling code
        clk = 1'b0;
        #1.0 clk = 1'b1;
        #0.3 d = 5'd20;
        rstn = 1'b1;
        #0.1 check("after release", 1);
        cycle(5'd20);
        #1.0 check("after the first edge", 1);
        cycle(5'd12);
        #1.0 check("after a falling code", 0);
        cycle(5'd12);
        #1.0 check("after an equal code", 0);

        // reset again mid-cycle with CLK high, and release while CLK is low
        #0.2 rstn = 1'b0;
        #0.1 check("after RSTN falls with DIR low and CLK high", 1);
        #2.0 clk = 1'b0;
        #0.5 rstn = 1'b1;
        #0.1 check("after release with CLK low", 1);
        cycle(5'd30);
        #1.0 check("after the first edge of the second run", 1);
        cycle(5'd2);
        #1.0 check("after a falling code of the second run", 0);

        $display("checks = %0d", checks);
        $display("wrong_values = %0d", wrong);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
