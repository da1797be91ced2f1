// KORUND-LADDER trim controller from power-up: output bits left unknown by its reset.
`timescale 1ns / 1ps
module reset_tb;
    logic clk = 1'b0, rst_n, running = 1'b0;
    logic cal, swap, cmp_clk, done, smp, model_cmp_out;
    logic [5:0] code, trim_code;
    real inp = 0.9, inn = 0.9, vcm = 0.9;
    wire real outp, outn;

    // Left undriven as a tester leaves them at power-up: no trim requested and no fuses read. The comparator has
    // not decided since power-up, so the controller's cmp_out is undriven too.
    wire start, cmp_out, fuse_valid;
    wire [5:0] fuse_code;

    trim_ctrl dut (
        .clk, .rst_n, .start, .cmp_out, .fuse_valid, .fuse_code,
        .cal, .swap, .cmp_clk, .code, .trim_code, .done
    );

    korund_ladder_model model (
        .inp, .inn, .vcm, .outp, .outn, .clk, .smp, .en(1'b1), .cal, .swap, .cmp_clk, .cmp_out(model_cmp_out),
        .t5(code[5]), .t4(code[4]), .t3(code[3]), .t2(code[2]), .t1(code[1]), .t0(code[0])
    );

    always #50 if (running) clk = ~clk;

    int unknown_outputs = 0;

    task automatic check(input string name, input logic [5:0] value, input int width, input string when);
        for (int i = 0; i < width; i++)
            if ($isunknown(value[i])) begin
                unknown_outputs++;
                if (width == 1) $display("unknown: %s %s", name, when);
                else $display("unknown: %s[%0d] %s", name, i, when);
            end
    endtask

    task automatic check_all(input string when);
        check("cal", cal, 1, when);
        check("swap", swap, 1, when);
        check("cmp_clk", cmp_clk, 1, when);
        check("code", code, 6, when);
        check("trim_code", trim_code, 6, when);
        check("done", done, 1, when);
        check("smp", smp, 1, when);
        check("cmp_out", model_cmp_out, 1, when);
    endtask

    // Reset is asserted with the clock stopped, so only the asynchronous path acts, then held with the clock
    // running, then released.
    initial begin
        #10 rst_n = 1'b0;
        #10 check_all("with reset asserted, clock stopped");
        running = 1'b1;
        repeat (4) @(negedge clk);
        check_all("with reset held, clock running");
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        check_all("after reset released");
        $display("checks = 3");
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end
endmodule
