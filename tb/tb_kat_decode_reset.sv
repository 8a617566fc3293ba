// Reset test for the synthesised kat_decode netlist: rst_n low with unknown and then every code; counts X or Z outputs.
`timescale 1ns/10ps
module tb_kat_decode_reset;
    logic        rst_n;
    logic [3:0]  code;
    wire  [15:0] sel;
    int          unknowns = 0;
    int          wrong = 0;
    int          checks = 0;

    kat_decode dut (.rst_n(rst_n), .code(code), .sel(sel));

    task automatic look(input string what);
        #5;
        checks++;
        for (int i = 0; i < 16; i++)
            if (sel[i] === 1'bx || sel[i] === 1'bz) begin
                unknowns++;
                $display("UNKNOWN %s: sel[%0d] = %b", what, i, sel[i]);
            end
        if (sel !== 16'h0001) begin
            wrong++;
            $display("NOT CODE 0 %s: sel = %b", what, sel);
        end
    endtask

    initial begin
        rst_n = 1'b0;
        code  = 4'bxxxx;
        look("code xxxx");
        code  = 4'bzzzz;
        look("code zzzz");
        for (int b = 0; b < 4; b++) begin
            code = 4'b0000; code[b] = 1'bx;
            look($sformatf("code bit %0d x", b));
        end
        for (int c = 0; c < 16; c++) begin
            code = c[3:0];
            look($sformatf("code %0d", c));
        end
        $display("reset_checks = %0d", checks);
        $display("reset_not_code0 = %0d", wrong);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end
endmodule
