// Trim path of the real-number model: cal high, output level at two codes, comparator decisions in both swap states.
`timescale 1ns / 1ps
module trim_path_tb;
    real inp = 1.15, inn = 0.65, outp, outn, vcm = 0.9;
    logic clk = 1'b0, en = 1'b0, cal = 1'b1, swap = 1'b0, cmp_clk = 1'b0;
    logic smp, cmp_out;
    logic [5:0] code = 6'd32;
    int highs, strobes;

    korund_ladder_model dut (
        .inp, .inn, .outp, .outn, .vcm, .clk, .smp, .en, .cal, .swap, .cmp_clk, .cmp_out,
        .t5(code[5]), .t4(code[4]), .t3(code[3]), .t2(code[2]), .t1(code[1]), .t0(code[0])
    );

    always #50 clk = ~clk;

    always @(negedge smp) if (cmp_clk) begin
        #1;
        strobes++;
        if (cmp_out) highs++;
    end

    task automatic count_decisions(input int periods);
        highs = 0;
        strobes = 0;
        cmp_clk = 1'b1;
        repeat (periods) @(posedge clk);
        cmp_clk = 1'b0;
        @(posedge clk);
        $display("highs = %0d", highs);
        $display("strobes = %0d", strobes);
    endtask

    initial begin
        if ($test$plusargs("set_lsb")) dut.set_param("lsb_mv", 2.0);
        #200 en = 1'b1;
        repeat (200) @(posedge clk);
        $display("level_32_mv = %.6f", 1.0e3 * (outp - outn));
        @(negedge clk) code = 6'd40;
        repeat (200) @(posedge clk);
        $display("level_40_mv = %.6f", 1.0e3 * (outp - outn));
        @(negedge clk) code = 6'd32;
        repeat (200) @(posedge clk);
        count_decisions(100);
        swap = 1'b1;
        count_decisions(100);
        $display("smp_high_at_rise = %0d", smp);
        $finish;
    end
endmodule
