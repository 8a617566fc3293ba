// One-hot decoder of the 4-bit slope code to the 16 ladder switches; rst_n low selects code 0.
module kat_decode (
    input  logic        rst_n,
    input  logic [3:0]  code,
    output logic [15:0] sel
);
    always_comb begin
        sel = 16'h0001;
        if (rst_n) sel = 16'h0001 << code;
    end
endmodule
