// pf_tracker against the model's DIR from a vector file (rstn code dir, one line a cycle)
`timescale 1ns/1ps

module tb_pf_tracker;

    logic       clk = 1'b0;
    logic       rstn = 1'b0;
    logic [4:0] d = 5'd0;
    wire        dir;

    pf_tracker dut (.CLK(clk), .RSTN(rstn), .D(d), .DIR(dir));

    always #2 clk = ~clk;

    string  path;
    integer file;
    integer line;
    integer fields;
    integer vector_rstn;
    integer vector_code;
    integer vector_dir;
    integer cycles = 0;
    integer failures = 0;
    string  text;
    string  extra;

    initial begin
        if (!$value$plusargs("vectors=%s", path)) begin
            $display("error: no +vectors=FILE");
            $fatal(1);
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("error: cannot open %s", path);
            $fatal(1);
        end

        line = 0;
        while (!$feof(file)) begin
            line = line + 1;
            if ($fgets(text, file) == 0)
                break;
            if (text.len() == 0 || text[0] == "#" || text == "\n")
                continue;
            fields = $sscanf(text, "%d %d %d %s", vector_rstn, vector_code, vector_dir, extra);
            if (fields != 3 || $isunknown({vector_rstn, vector_code, vector_dir}) || vector_rstn < 0 || vector_rstn > 1 || vector_code < 0
                    || vector_code > 31 || vector_dir < 0 || vector_dir > 1) begin
                $display("error: garbled vector at line %0d: %s", line, text);
                $fatal(1);
            end

            // D and RSTN move 0.3 ns after an edge, as from the output register, and DIR is
            // compared 1 ns after the edge that registers the line's code.
            @(posedge clk);
            #0.3;
            rstn = vector_rstn[0];
            d = vector_code[4:0];
            @(posedge clk);
            #1.0;
            cycles = cycles + 1;
            if (dir !== vector_dir[0]) begin
                failures = failures + 1;
                if (failures <= 20)
                    $display("mismatch at cycle %0d (line %0d): rstn %0d code %0d, DIR %b, model %0d",
                             cycles, line, vector_rstn, vector_code, dir, vector_dir);
            end
        end
        $fclose(file);

        $display("cycles = %0d", cycles);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
