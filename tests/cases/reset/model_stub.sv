// Stand-in for korund_ladder_model whose comparator output is never set: one unknown bit in each of three checks.
`timescale 1ns / 1ps
module korund_ladder_model (
    input  real  inp,
    input  real  inn,
    output real  outp,
    output real  outn,
    input  real  vcm,
    input  logic clk,
    output logic smp,
    input  logic en,
    input  logic cal,
    input  logic swap,
    input  logic cmp_clk,
    output logic cmp_out,
    input  logic t5, t4, t3, t2, t1, t0
);
    assign smp = clk;
    always @* begin
        outp = vcm;
        outn = vcm;
    end
endmodule
