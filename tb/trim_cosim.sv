// trim_ctrl for ngspice's d_cosim in Icarus, with the tester's fuse step
`timescale 1ns / 1ps
module trim_cosim #(
    parameter int FUSE_DELAY = 10
) (
    input  logic [3:0]  din,
    output logic [15:0] dout
);
    logic       clk, rst_n, start, cmp_out;
    logic       cal, swap, cmp_clk, done, fuse_valid;
    logic [5:0] code, trim_code, fuse_code;
    logic [7:0] wait_count;

    // one input and one output vector for d_cosim
    assign {clk, rst_n, start, cmp_out} = din;
    assign dout = {cal, swap, cmp_clk, code, done, trim_code};

    trim_ctrl dut (
        .clk, .rst_n, .start, .cmp_out, .fuse_valid, .fuse_code,
        .cal, .swap, .cmp_clk, .code, .trim_code, .done
    );

    // the tester fuses trim_code FUSE_DELAY periods after done rises, as a part fused at its trim would be
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fuse_valid <= 1'b0;
            fuse_code  <= 6'd32;
            wait_count <= '0;
        end else if (done && !fuse_valid) begin
            if (wait_count == 8'(FUSE_DELAY - 1)) begin
                fuse_valid <= 1'b1;
                fuse_code  <= trim_code;
            end else begin
                wait_count <= wait_count + 8'd1;
            end
        end
    end
endmodule
