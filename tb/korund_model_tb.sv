// KORUND-LADDER model testbench: up to three tones into the real-number model, its output read once a period.
`timescale 1ns / 1ps
module korund_model_tb;
    real inp, inn, outp, outn, vcm = 0.9;
    logic clk = 1'b0, en = 1'b0, cal = 1'b0, swap = 1'b0, cmp_clk = 1'b0;
    logic smp, cmp_out;
    logic [5:0] code = 6'd32;
    real f1 = 0.0, a1 = 0.0, f2 = 0.0, a2 = 0.0, f3 = 0.0, a3 = 0.0, step_ns, en_at_ns, tone_at_ns, t;
    int settle, count, fd, period;
    string out_path;

    korund_ladder_model dut (
        .inp, .inn, .outp, .outn, .vcm, .clk, .smp, .en, .cal, .swap, .cmp_clk, .cmp_out,
        .t5(code[5]), .t4(code[4]), .t3(code[3]), .t2(code[2]), .t1(code[1]), .t0(code[0])
    );

    always #50 clk = ~clk;

    // inputs: vcm +/- half the sum of the tones (peak differential amplitudes a), from tone_at_ns on
    function automatic real tones(input real t);
        real w;
        w = 2.0 * 3.14159265358979323846;
        return a1 * $sin(w * f1 * t) + a2 * $sin(w * f2 * t) + a3 * $sin(w * f3 * t);
    endfunction

    always begin
        t = ($realtime - tone_at_ns) * 1.0e-9;
        inp = vcm + (t >= 0.0 ? 0.5 * tones(t) : 0.0);
        inn = vcm - (t >= 0.0 ? 0.5 * tones(t) : 0.0);
        #(step_ns);
    end

    initial begin
        void'($value$plusargs("f1=%f", f1));
        void'($value$plusargs("a1=%f", a1));
        void'($value$plusargs("f2=%f", f2));
        void'($value$plusargs("a2=%f", a2));
        void'($value$plusargs("f3=%f", f3));
        void'($value$plusargs("a3=%f", a3));
        if (!$value$plusargs("step_ns=%f", step_ns)) step_ns = 1.0;
        if (!$value$plusargs("en_at_ns=%f", en_at_ns)) en_at_ns = 200.0;
        if (!$value$plusargs("tone_at_ns=%f", tone_at_ns)) tone_at_ns = 0.0;
        // the transistor benches' clock rises at 0 and falls at 50 ns
        if ($test$plusargs("clk_start_high")) clk = 1'b1;
        if (!($value$plusargs("settle=%d", settle) && $value$plusargs("count=%d", count) &&
              $value$plusargs("out=%s", out_path)))
            $fatal(1, "korund_model_tb needs +settle=N +count=N +out=PATH");
        if ($test$plusargs("quiet")) begin
            dut.set_param("noise1_uv", 0.0);
            dut.set_param("noise2_uv", 0.0);
            dut.set_param("noise3_uv", 0.0);
        end
        fd = $fopen(out_path, "w");
        if (fd == 0) $fatal(1, "can't write %s", out_path);
        $fdisplay(fd, "time_s outdiff_v");
        fork
            #(en_at_ns) en = 1'b1;
        join_none
        // one sample a period from the first fall of clk, read as clk falls: the output is held through ph1 and
        // changes after smp falls
        for (period = 0; period < settle + count; period++) begin
            @(negedge clk);
            if (period >= settle) $fdisplay(fd, "%.12e %.12e", $realtime * 1.0e-9, outp - outn);
        end
        $fclose(fd);
        $display("korund_model_tb: %0d samples in %s", count, out_path);
        $finish;
    end
endmodule
