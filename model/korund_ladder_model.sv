// KORUND-LADDER real-number model: the macro's filter, trim DAC and comparator as charge equations per clock phase.
// Every clock edge is one event. The rising edge starts ph1, where C4 loads the prefilter and integ2 transfers, and
// the falling edge ends ph1 (smp falls, the comparator decides, C4 holds its sample) and starts ph2, where integ1
// and integ3 transfer. Each transfer solves its integrator's charge equation with the realised capacitor ratios,
// the OTA's finite and compressing gain and its incomplete settling, and adds a seeded noise charge whose size is
// an estimate from .noise. The parameters come from block runs at one corner (benches/model_run.py).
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
    // design clock and corner of the LDI mapping
    localparam real FS_HZ = 10.0e6;
    localparam real FC_HZ = 500.0e3;
    localparam real PI = 3.14159265358979323846;

    // parameter file: every name of name_at() is required
    localparam int NAMES = 32;
    real value[NAMES];
    bit given[NAMES];
    bit loaded = 1'b0;

    // parameters as used
    real r_prefilter, c_prefilter, r_source, c4_sample, window_ns, noise1, noise2, noise3, noise_out;
    real vos_out_mv, lsb_mv, cmp_vos0_mv, cmp_vos1_mv, cmp_noise_mv, smp_rise_ns, smp_fall_ns;
    int seed_noise, seed_cmp;

    // ratios, gains and settling after derive()
    real a4, a5, a6, b8, b9, a11, a12;
    real gain1, gain2, gain3, k3_1, k3_2, k3_3;
    real tau1, tau2, tau3;
    real q_per_volt;

    // state: integrator outputs (differential, V), prefilter output, C4's sample
    real v1 = 0.0, v2 = 0.0, v3 = 0.0, vpf = 0.0, vin_sample = 0.0;
    real x_last = 0.0, t_last = 0.0, period_ns = 1.0e9 / FS_HZ, t_rise = -1.0;
    bit c4_on = 1'b0;
    logic [5:0] code;

    assign code = {t5, t4, t3, t2, t1, t0};

    function automatic string name_at(input int i);
        case (i)
            0: return "prefilter_r_ohm";
            1: return "prefilter_c_pf";
            2: return "source_r_ohm";
            3: return "c4_pf";
            4: return "c4_c7_err_pct";
            5: return "c5_c7_err_pct";
            6: return "c6_c7_err_pct";
            7: return "c8_c10_err_pct";
            8: return "c9_c10_err_pct";
            9: return "c11_c13_err_pct";
            10: return "c12_c13_err_pct";
            11: return "ota1_a0";
            12: return "ota2_a0";
            13: return "ota3_a0";
            14: return "ota1_tau_ns";
            15: return "ota2_tau_ns";
            16: return "ota3_tau_ns";
            17: return "ota1_k3_per_v2";
            18: return "ota2_k3_per_v2";
            19: return "ota3_k3_per_v2";
            20: return "window_ns";
            21: return "noise1_uv";
            22: return "noise2_uv";
            23: return "noise3_uv";
            24: return "vos_out_mv";
            25: return "lsb_mv";
            26: return "cmp_vos0_mv";
            27: return "cmp_vos1_mv";
            28: return "cmp_noise_mv";
            29: return "smp_rise_ns";
            30: return "smp_fall_ns";
            31: return "noise_out_uv";
            default: return "";
        endcase
    endfunction

    function automatic int index_of(input string name);
        for (int i = 0; i < NAMES; i++) if (name_at(i) == name) return i;
        return -1;
    endfunction

    function automatic real get(input string name);
        return value[index_of(name)];
    endfunction

    task automatic load_params();
        string path, line, name, extra;
        real number;
        int fd, count, lineno;
        if (loaded) return;
        if (!$value$plusargs("model_params=%s", path)) $fatal(1, "korund_ladder_model: +model_params=PATH is required");
        if (!$value$plusargs("model_seed=%d", seed_noise)) $fatal(1, "korund_ladder_model: +model_seed=N is required");
        seed_cmp = seed_noise ^ 32'h5bd1e995;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "korund_ladder_model: can't open the parameter file %s", path);
        lineno = 0;
        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) == 0) break;
            lineno++;
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    line = line.substr(0, i - 1);
                    break;
                end
            name = "";
            extra = "";
            count = $sscanf(line, "%s %f %s", name, number, extra);
            if (count <= 0) continue;
            if (count != 2 || number != number) $fatal(1, "%s:%0d: not 'name value': %s", path, lineno, line);
            if (index_of(name) < 0) $fatal(1, "%s:%0d: unknown parameter %s", path, lineno, name);
            value[index_of(name)] = number;
            given[index_of(name)] = 1'b1;
        end
        $fclose(fd);
        for (int i = 0; i < NAMES; i++)
            if (!given[i]) $fatal(1, "%s: parameter %s is missing", path, name_at(i));
        loaded = 1'b1;
        derive();
    endtask

    // Override one parameter (before the first clock edge, or between trims).
    task automatic set_param(input string name, input real number);
        load_params();
        if (index_of(name) < 0) $fatal(1, "korund_ladder_model: set_param of unknown parameter %s", name);
        value[index_of(name)] = number;
        derive();
    endtask

    // LDI mapping with the half-delay correction, then each realised ratio
    task automatic derive();
        real s0, c1p, a, b;
        s0 = 1.0 / (2.0 * $sin(PI * FC_HZ / FS_HZ));
        c1p = 1.0 - 1.0 / (2.0 * s0);
        a = 1.0 / (s0 * c1p);
        b = 1.0 / (2.0 * s0);
        a4 = a * (1.0 + 0.01 * get("c4_c7_err_pct"));
        a5 = a * (1.0 + 0.01 * get("c5_c7_err_pct"));
        a6 = a * (1.0 + 0.01 * get("c6_c7_err_pct"));
        b8 = b * (1.0 + 0.01 * get("c8_c10_err_pct"));
        b9 = b * (1.0 + 0.01 * get("c9_c10_err_pct"));
        a11 = a * (1.0 + 0.01 * get("c11_c13_err_pct"));
        a12 = a * (1.0 + 0.01 * get("c12_c13_err_pct"));
        gain1 = get("ota1_a0");
        gain2 = get("ota2_a0");
        gain3 = get("ota3_a0");
        k3_1 = get("ota1_k3_per_v2");
        k3_2 = get("ota2_k3_per_v2");
        k3_3 = get("ota3_k3_per_v2");
        tau1 = get("ota1_tau_ns");
        tau2 = get("ota2_tau_ns");
        tau3 = get("ota3_tau_ns");
        r_prefilter = get("prefilter_r_ohm");
        c_prefilter = get("prefilter_c_pf");
        r_source = get("source_r_ohm");
        c4_sample = get("c4_pf");
        window_ns = get("window_ns");
        noise1 = get("noise1_uv");
        noise2 = get("noise2_uv");
        noise3 = get("noise3_uv");
        noise_out = get("noise_out_uv");
        vos_out_mv = get("vos_out_mv");
        lsb_mv = get("lsb_mv");
        cmp_vos0_mv = get("cmp_vos0_mv");
        cmp_vos1_mv = get("cmp_vos1_mv");
        cmp_noise_mv = get("cmp_noise_mv");
        smp_rise_ns = get("smp_rise_ns");
        smp_fall_ns = get("smp_fall_ns");
        if (!(gain1 > 1.0 && gain2 > 1.0 && gain3 > 1.0 && tau1 > 0.0 && tau2 > 0.0 && tau3 > 0.0))
            $fatal(1, "korund_ladder_model: OTA gains must exceed 1 and time constants be positive");
        if (!(r_prefilter >= 0.0 && c_prefilter > 0.0 && c4_sample > 0.0 &&
              lsb_mv > 0.0 && window_ns > 0.0))
            $fatal(1, "korund_ladder_model: prefilter, C4, LSB and window must be positive");
        q_per_volt = 1.0 / dc_gain_from_charge();
    endtask

    // OTA input (summing-node voltage) that holds its output at v: a finite gain that compresses at the swing
    function automatic real sum_node(input real v, input real gain, input real k3);
        return v / gain * (1.0 + k3 * v * v);
    endfunction

    // Solve (1 + d) v + k sum_node(v) = rhs, the charge balance at the end of a transfer.
    function automatic real transfer(input real rhs, input real d, input real k, input real gain, input real k3);
        real v;
        v = rhs / (1.0 + d);
        repeat (4) v = (rhs - k * sum_node(v, gain, k3)) / (1.0 + d);
        return v;
    endfunction

    // A transfer that settles with time constant tau in the window keeps exp(-window/tau) of its step unmoved.
    function automatic real settle(input real old_value, input real new_value, input real tau);
        real window;
        window = window_ns + 0.5 * (period_ns - 1.0e9 / FS_HZ);
        if (window < 0.0) window = 0.0;
        return new_value - (new_value - old_value) * $exp(-window / tau);
    endfunction

    // DC output (V3) per unit of charge into integ1 (charge over C7, in V), linear part of the equations
    function automatic real dc_gain_from_charge();
        // integ1: -a5 (v1 + v1/A1) - a6 (v2 + v1/A1) - a4 v1/A1 + q = 0
        // integ2:  b8 (v1 - v2/A2) + b9 (v3 - v2/A2) = 0
        // integ3: -a11 (v2 + v3/A3) - a12 (v3 + v3/A3) = 0
        real m11, m12, m13, m21, m22, m23, m31, m32, m33, det;
        m11 = -(a5 + (a4 + a5 + a6) / gain1);
        m12 = -a6;
        m13 = 0.0;
        m21 = b8;
        m22 = -(b8 + b9) / gain2;
        m23 = b9;
        m31 = 0.0;
        m32 = -a11;
        m33 = -(a12 + (a11 + a12) / gain3);
        det = m11 * (m22 * m33 - m23 * m32) - m12 * (m21 * m33 - m23 * m31) + m13 * (m21 * m32 - m22 * m31);
        // Cramer for v3 with the right-hand side (-q, 0, 0), q = 1
        return -(m21 * m32 - m22 * m31) / det;
    endfunction

    // unit normal draws, seeded by +model_seed
    function automatic real noise_draw();
        return $itor($dist_normal(seed_noise, 0, 1000000)) / 1.0e6;
    endfunction

    function automatic real cmp_draw();
        return $itor($dist_normal(seed_cmp, 0, 1000000)) / 1.0e6;
    endfunction

    // prefilter: 2 (R + Rs) C with C4 adding C4/2 while it samples. It is brought up to date at every change of the
    // input and at every phase, with the input taken as a ramp between the two, so that a tone well above the
    // clock's half rate still sees the prefilter's own pole and not the phases' sample spacing.
    task automatic prefilter_to_now(input real x_now);
        real h, tau, e;
        h = ($realtime - t_last) * 1.0e-9;
        tau = 2.0 * (r_prefilter + r_source) *
              (c_prefilter + (c4_on ? 0.5 * c4_sample : 0.0)) * 1.0e-12;
        if (h > 0.0 && tau > 0.0) begin
            e = $exp(-h / tau);
            vpf = x_now - (x_now - x_last) * tau / h + (vpf - x_last + (x_now - x_last) * tau / h) * e;
        end else if (tau == 0.0) vpf = x_now;
        x_last = x_now;
        t_last = $realtime;
    endtask

    // the held output carries OTA3's own noise in its hold phase, a fresh draw each period
    task automatic drive_outputs();
        real v;
        v = v3 + 1.0e-6 * noise_out * noise_draw();
        outp = vcm + 0.5 * v;
        outn = vcm - 0.5 * v;
    endtask

    task automatic reset_state();
        v1 = 0.0;
        v2 = 0.0;
        v3 = 0.0;
        vpf = inp - inn;
        x_last = inp - inn;
        t_last = $realtime;
        vin_sample = 0.0;
        c4_on = 1'b0;
        drive_outputs();
    endtask

    initial begin
        smp = 1'b0;
        cmp_out = 1'b0;
        load_params();
        reset_state();
    end

    always @(inp, inn) if (en) prefilter_to_now(inp - inn);

    always @(negedge en) begin
        smp = 1'b0;
        reset_state();
    end

    always @(posedge clk) if (en) begin
        if (t_rise >= 0.0) period_ns = $realtime - t_rise;
        t_rise = $realtime;
        #(smp_rise_ns);
        if (en) ph1_start();
    end

    always @(negedge clk) if (en) begin
        #(smp_fall_ns);
        if (en) ph1_end();
    end

    // ph1: C4 meets the prefilter at vcm (charge sharing), integ2 transfers from the held V1 and V3
    task automatic ph1_start();
        real rhs;
        smp = 1'b1;
        prefilter_to_now(inp - inn);
        if (!cal) begin
            vpf = vpf * c_prefilter / (c_prefilter + 0.5 * c4_sample);
            c4_on = 1'b1;
        end
        rhs = v2 + sum_node(v2, gain2, k3_2) + b8 * v1 + b9 * v3 + 1.0e-6 * noise2 * noise_draw();
        v2 = settle(v2, transfer(rhs, 0.0, 1.0 + b8 + b9, gain2, k3_2), tau2);
    endtask

    // end of ph1: the comparator decides and C4 holds its sample; ph2: integ1 and integ3 transfer
    task automatic ph1_end();
        real cin_mv, q, rhs;
        smp = 1'b0;
        if (cmp_clk) begin
            cin_mv = 1.0e3 * (outp - outn) * (swap ? -1.0 : 1.0);
            cmp_out = (cin_mv + cmp_noise_mv * cmp_draw()) > (swap ? cmp_vos1_mv : cmp_vos0_mv);
        end
        prefilter_to_now(inp - inn);
        c4_on = 1'b0;
        // the prefilter's outputs cross into integ1, so outp - outn = +(inp - inn) / 2 at DC
        vin_sample = cal ? 0.0 : -vpf;

        // trim DAC and offset as one charge, scaled so that the output settles to vos - lsb (code - 32)
        q = q_per_volt * 1.0e-3 * (vos_out_mv - lsb_mv * ($itor(code) - 32.0));

        // C7 (v1 + s1 - v1o - s1o) = C4 (vin - s1) - C5 (v1 + s1) - C6 (v2 + s1) + q
        rhs = v1 + sum_node(v1, gain1, k3_1) + a4 * vin_sample - a6 * v2 + q + 1.0e-6 * noise1 * noise_draw();
        v1 = settle(v1, transfer(rhs, a5, 1.0 + a4 + a5 + a6, gain1, k3_1), tau1);

        // C13 (v3 + s3 - v3o - s3o) = -C11 (v2 + s3) - C12 (v3 + s3)
        rhs = v3 + sum_node(v3, gain3, k3_3) - a11 * v2 + 1.0e-6 * noise3 * noise_draw();
        v3 = settle(v3, transfer(rhs, a12, 1.0 + a11 + a12, gain3, k3_3), tau3);
        drive_outputs();
    endtask
endmodule
