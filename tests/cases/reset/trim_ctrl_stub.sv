// Stand-in for trim_ctrl with a known count of unknown outputs in the reset bench's three checks: trim_code has no
// reset (6 bits, all checks), done floats (all checks), swap resets only on a clock edge (the first check).
`timescale 1ns / 1ps
module trim_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp_out,
    input  logic       fuse_valid,
    input  logic [5:0] fuse_code,
    output logic       cal,
    output logic       swap,
    output logic       cmp_clk,
    output logic [5:0] code,
    output logic [5:0] trim_code,
    output wire        done
);
    assign code = 6'd32;
    assign done = 1'bz;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            cal     <= 1'b0;
            cmp_clk <= 1'b0;
        end

    always_ff @(posedge clk)
        if (!rst_n) swap <= 1'b0;

    always_ff @(posedge clk)
        if (start === 1'b1) trim_code <= fuse_code;
endmodule
