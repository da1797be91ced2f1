// KORUND-LADDER trim controller on the real-number model: self-checking sweeps read from a case file.
`timescale 1ns / 1ps
module trim_rtl_tb;
    // Drift budget: the quantisation share (1.42 mV) and the comparator-noise share (0.27 mV). The drift share is
    // left for the corners and takes no part here.
    localparam real LIMIT_MV = 1.42 + 0.27;

    // The offset is the mean of the ADC's instants (smp falling) over the last AVERAGE periods of a wait. After a
    // trim the wait is a decision window of the controller. After a reset the code may have moved by up to 63 LSB,
    // which needs twice as long to settle within 0.1 LSB.
    localparam int SETTLE       = 32;
    localparam int SETTLE_RESET = 64;
    localparam int AVERAGE      = 8;
    localparam int TIMEOUT = 600;   // periods a trim may take (N0 + 12 N = 416)
    localparam real VCM = 0.9;

    logic clk = 1'b0, rst_n = 1'b0, start = 1'b0, fuse_valid = 1'b0;
    logic [5:0] fuse_code = 6'd32;
    logic cal, swap, cmp_clk, done, smp, cmp_out;
    logic [5:0] code, trim_code;
    real inp = VCM, inn = VCM, vcm = VCM;
    wire real outp, outn;

    trim_ctrl dut (
        .clk, .rst_n, .start, .cmp_out, .fuse_valid, .fuse_code,
        .cal, .swap, .cmp_clk, .code, .trim_code, .done
    );

    korund_ladder_model model (
        .inp, .inn, .vcm, .outp, .outn, .clk, .smp, .en(1'b1), .cal, .swap, .cmp_clk, .cmp_out,
        .t5(code[5]), .t4(code[4]), .t3(code[3]), .t2(code[2]), .t1(code[1]), .t0(code[0])
    );

    always #50 clk = ~clk;

    // case settings
    real lsb_mv, vos0_mv, vos1_mv, noise_mv;
    bit  have_lsb, have_vos0, have_vos1, have_noise;
    int  seed, line_no;
    string cases_path;

    // results
    int cases, failures, code_low, code_high;
    real trimmed_min_mv, trimmed_max_mv;
    bit reached [64];

    task automatic miss(input string what);
        failures++;
        $display("miss: %s, line %0d: %s", cases_path, line_no, what);
    endtask

    task automatic read_offset(input int periods, output real offset_mv);
        real sum;
        sum = 0.0;
        repeat (periods - AVERAGE) @(posedge clk);
        repeat (AVERAGE) begin
            @(negedge smp);
            sum += 1000.0 * (outp - outn);
        end
        offset_mv = sum / AVERAGE;
    endtask

    function automatic string settings();
        return $sformatf("lsb %.3f mV, comparator %.2f/%.2f mV, noise %.3f mV rms, seed %0d",
                         lsb_mv, vos0_mv, vos1_mv, noise_mv, seed);
    endfunction

    // One trim from the start pulse to done, then the offset with the latched code and cal low.
    task automatic trim_case(input real filter_mv);
        real offset_mv;
        int periods;
        cases++;
        model.set_param("vos_out_mv", filter_mv);
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        if (!cal || done) begin
            miss($sformatf("filter offset %.3f mV (%s): start did not begin a trim", filter_mv, settings()));
            return;
        end
        periods = 0;
        while (!done && periods < TIMEOUT) begin
            @(negedge clk);
            periods++;
        end
        if (!done) begin
            miss($sformatf("filter offset %.3f mV (%s): no done within %0d periods", filter_mv, settings(), TIMEOUT));
            return;
        end
        if (cal || code !== trim_code || $isunknown(trim_code)) begin
            miss($sformatf("filter offset %.3f mV (%s): after done cal %b, code %b, trim_code %b",
                           filter_mv, settings(), cal, code, trim_code));
            return;
        end
        read_offset(SETTLE, offset_mv);
        reached[trim_code] = 1'b1;
        if (int'(trim_code) < code_low) code_low = trim_code;
        if (int'(trim_code) > code_high) code_high = trim_code;
        if (offset_mv < trimmed_min_mv) trimmed_min_mv = offset_mv;
        if (offset_mv > trimmed_max_mv) trimmed_max_mv = offset_mv;
        if (offset_mv > LIMIT_MV || offset_mv < -LIMIT_MV)
            miss($sformatf("filter offset %.3f mV (%s): code %0d, straight pass %0d, trimmed offset %.3f mV beyond %.2f mV",
                           filter_mv, settings(), trim_code, dut.code_a, offset_mv, LIMIT_MV));
    endtask

    // A reset with the fuses given: the fused code drives the DAC, or code 32 without fuse_valid.
    task automatic reset_case(input bit fused, input int fused_code, input real filter_mv);
        real offset_mv, expect_mv;
        int expect_code;
        string what;
        cases++;
        model.set_param("vos_out_mv", filter_mv);
        @(negedge clk);
        rst_n = 1'b0;
        fuse_valid = fused;
        fuse_code = 6'(fused_code);
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        read_offset(SETTLE_RESET, offset_mv);
        expect_code = fused ? fused_code : 32;
        expect_mv = filter_mv - lsb_mv * (expect_code - 32);
        what = fused ? "fused code" : "reset, code";
        if (code !== 6'(expect_code) || cal !== 1'b0 || done !== 1'b0 || trim_code !== 6'd32)
            miss($sformatf("%s %0d at filter offset %.3f mV: code %b, cal %b, done %b, trim_code %b",
                           what, expect_code, filter_mv, code, cal, done, trim_code));
        else if (offset_mv - expect_mv > 0.1 * lsb_mv || expect_mv - offset_mv > 0.1 * lsb_mv)
            miss($sformatf("%s %0d at filter offset %.3f mV: offset %.3f mV where the code gives %.3f mV",
                           what, expect_code, filter_mv, offset_mv, expect_mv));
        else if (fused && (offset_mv > LIMIT_MV || offset_mv < -LIMIT_MV))
            miss($sformatf("%s %0d at filter offset %.3f mV: offset %.3f mV beyond %.2f mV",
                           what, fused_code, filter_mv, offset_mv, LIMIT_MV));
        fuse_valid = 1'b0;
    endtask

    task automatic need_settings();
        if (!(seed >= 0 && have_lsb && have_vos0 && have_vos1 && have_noise))
            $fatal(1, "%s, line %0d: seed, lsb_mv, cmp_vos0_mv, cmp_vos1_mv and cmp_noise_mv must come before a case",
                   cases_path, line_no);
    endtask

    initial begin
        int fd, n, count, model_seed, low, high;
        string line, word, extra;
        real a, b, c;

        if (!$value$plusargs("cases=%s", cases_path)) $fatal(1, "trim_rtl_tb: +cases=FILE is required");
        if (!$value$plusargs("model_seed=%d", model_seed)) $fatal(1, "trim_rtl_tb: +model_seed=N is required");
        fd = $fopen(cases_path, "r");
        if (fd == 0) $fatal(1, "trim_rtl_tb: cannot open %s", cases_path);
        cases = 0;
        failures = 0;
        code_low = 64;
        code_high = -1;
        trimmed_min_mv = 1.0e9;
        trimmed_max_mv = -1.0e9;
        seed = -1;
        line_no = 0;

        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);

        while ($fgets(line, fd)) begin
            line_no++;
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    line = line.substr(0, i - 1);
                    break;
                end
            word = "";
            if ($sscanf(line, "%s", word) < 1) continue;
            // Icarus compares strings in if, not in case
            if (word == "seed") begin
                if ($sscanf(line, "%s %d %s", word, n, extra) != 2)
                    $fatal(1, "%s, line %0d: unparsed line: %s", cases_path, line_no, line);
                if (n != model_seed)
                    $fatal(1, "%s, line %0d: seed %0d, but the model runs with +model_seed=%0d", cases_path,
                           line_no, n, model_seed);
                seed = n;
            end
            else if (word == "lsb_mv" || word == "cmp_vos0_mv" || word == "cmp_vos1_mv" || word == "cmp_noise_mv") begin
                if ($sscanf(line, "%s %f %s", word, a, extra) != 2)
                    $fatal(1, "%s, line %0d: unparsed line: %s", cases_path, line_no, line);
                if ((word == "lsb_mv" && !(a > 0.0)) || (word == "cmp_noise_mv" && a < 0.0))
                    $fatal(1, "%s, line %0d: %s %f is out of range", cases_path, line_no, word, a);
                model.set_param(word, a);
                if (word == "lsb_mv")           begin lsb_mv = a;   have_lsb = 1'b1;   end
                else if (word == "cmp_vos0_mv") begin vos0_mv = a;  have_vos0 = 1'b1;  end
                else if (word == "cmp_vos1_mv") begin vos1_mv = a;  have_vos1 = 1'b1;  end
                else                            begin noise_mv = a; have_noise = 1'b1; end
            end
            else if (word == "sweep") begin
                // filter offsets from a to b (mV) in steps of c LSB
                if ($sscanf(line, "%s %f %f %f %s", word, a, b, c, extra) != 4 || !(c > 0.0) || b < a)
                    $fatal(1, "%s, line %0d: unparsed line: %s", cases_path, line_no, line);
                need_settings();
                count = $rtoi((b - a) / (c * lsb_mv) + 1.0e-6) + 1;
                for (int k = 0; k < count; k++) trim_case(a + k * c * lsb_mv);
            end
            else if (word == "fuse") begin
                // fused code a at filter offset b (mV)
                if ($sscanf(line, "%s %d %f %s", word, n, b, extra) != 3 || n < 0 || n > 63)
                    $fatal(1, "%s, line %0d: unparsed line: %s", cases_path, line_no, line);
                need_settings();
                reset_case(1'b1, n, b);
            end
            else if (word == "reset") begin
                if ($sscanf(line, "%s %f %s", word, b, extra) != 2)
                    $fatal(1, "%s, line %0d: unparsed line: %s", cases_path, line_no, line);
                need_settings();
                reset_case(1'b0, 32, b);
            end
            else if (word == "reach") begin
                // codes that the trims above must have latched
                if ($sscanf(line, "%s %d %d %s", word, low, high, extra) != 3 || low < 0 || high > 63)
                    $fatal(1, "%s, line %0d: unparsed line: %s", cases_path, line_no, line);
                cases++;
                if (!reached[low]) miss($sformatf("no trim latched code %0d", low));
                if (high != low) begin
                    cases++;
                    if (!reached[high]) miss($sformatf("no trim latched code %0d", high));
                end
            end
            else $fatal(1, "%s, line %0d: unparsed line: %s", cases_path, line_no, line);
        end
        $fclose(fd);
        if (cases == 0) $fatal(1, "%s: no case", cases_path);

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        if (code_high >= 0) begin
            $display("code_low = %0d", code_low);
            $display("code_high = %0d", code_high);
            $display("trimmed_min_mv = %.4f", trimmed_min_mv);
            $display("trimmed_max_mv = %.4f", trimmed_max_mv);
        end
        $finish;
    end
endmodule
