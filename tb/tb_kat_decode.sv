// Self-checking bench of kat_decode against a reference model of its own; prints mismatches = N.
`timescale 1ns/10ps
module tb_kat_decode;
    logic        rst_n;
    logic [3:0]  code;
    logic [15:0] sel;
    int          mismatches = 0;
    int          checks = 0;

    kat_decode dut (.rst_n(rst_n), .code(code), .sel(sel));

    // Reference: bit i is high when the code equals i, or, in reset, for i = 0 alone.
    function automatic logic [15:0] ref_sel(input logic r, input logic [3:0] c);
        logic [15:0] s;
        for (int i = 0; i < 16; i++) s[i] = r ? (int'(c) == i) : (i == 0);
        return s;
    endfunction

    task automatic apply(input logic r, input logic [3:0] c);
        rst_n = r;
        code  = c;
        #5;
        checks++;
        if (sel !== ref_sel(r, c)) begin
            mismatches++;
            if (mismatches <= 10)
                $display("MISMATCH rst_n=%b code=%0d sel=%b expected=%b", r, c, sel, ref_sel(r, c));
        end
    endtask

    initial begin
        // Every code, then rst_n low with every code.
        for (int c = 0; c < 16; c++) apply(1'b1, c[3:0]);
        for (int c = 0; c < 16; c++) apply(1'b0, c[3:0]);
        // Every transition between two codes, and into and out of reset, so that no state is held.
        for (int a = 0; a < 16; a++)
            for (int b = 0; b < 16; b++) begin
                apply(1'b1, a[3:0]);
                apply(1'b1, b[3:0]);
                apply(1'b0, b[3:0]);
                apply(1'b1, b[3:0]);
            end
        $display("checks = %0d", checks);
        $display("mismatches = %0d", mismatches);
        $finish;
    end
endmodule
