// trim_ctrl against a real-number model of the macro's DC path and its comparator
`timescale 1ns / 1ps
module trim_model_tb;
    // out_mv(code, cal) = (cal ? v0_cal : v0_norm) - lsb * (code - 32), so a code up moves the output down.
    // The comparator sees out_mv straight (swap = 0) or inverted (swap = 1) and decides high when that input plus
    // a fresh noise sample is above the threshold of its state (vos0 or vos1, the comparator's offset with the
    // gates of that state, referred to its own inputs). The model has no settling, as the controller's N periods
    // a decision stand for the filter's settling, which the transistor runs cover.
    real v0_norm, v0_cal, lsb, vos0, vos1, noise, out_mv, cin_mv, draw;
    int seed;
    logic clk = 1'b0, rst_n = 1'b0, start = 1'b0, cmp_out = 1'b0;
    logic cal, swap, cmp_clk, done;
    logic [5:0] code, trim_code;
    int periods, strobes;

    trim_ctrl dut (
        .clk, .rst_n, .start, .cmp_out, .fuse_valid(1'b0), .fuse_code(6'd32),
        .cal, .swap, .cmp_clk, .code, .trim_code, .done
    );

    always #50 clk = ~clk;

    always @* begin
        out_mv = (cal ? v0_cal : v0_norm) - lsb * ($itor(code) - 32.0);
        cin_mv = swap ? -out_mv : out_mv;
    end

    // one strobe inside the period, read at its end
    always @(negedge clk) if (cmp_clk) begin
        draw = $itor($dist_normal(seed, 0, 1000000)) / 1.0e6;
        cmp_out <= (cin_mv + noise * draw) > (swap ? vos1 : vos0);
        strobes++;
    end

    initial begin
        strobes = 0;
        if (!($value$plusargs("v0_norm=%f", v0_norm) && $value$plusargs("v0_cal=%f", v0_cal) &&
              $value$plusargs("lsb=%f", lsb) && $value$plusargs("vos0=%f", vos0) &&
              $value$plusargs("vos1=%f", vos1) && $value$plusargs("noise=%f", noise) &&
              $value$plusargs("seed=%d", seed))) begin
            $display("ERROR: trim_model_tb needs +v0_norm= +v0_cal= +lsb= +vos0= +vos1= +noise= (mV) and +seed=");
            $finish;
        end
        if (!(lsb > 0.0) || noise < 0.0) begin
            $display("ERROR: the LSB must be positive and the noise not negative, got %f and %f mV", lsb, noise);
            $finish;
        end
        repeat (3) @(posedge clk);
        rst_n = 1'b1;
        repeat (3) @(posedge clk);
        start = 1'b1;
        @(posedge clk);
        start = 1'b0;
        for (periods = 0; periods < 2000 && !done; periods++) @(posedge clk);
        if (!done) $display("ERROR: the trim did not end within 2000 periods");
        else $display("trim_code = %0d strobes = %0d", trim_code, strobes);
        $finish;
    end
endmodule
