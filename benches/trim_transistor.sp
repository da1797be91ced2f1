* trim_transistor bench: the production offset trim on the whole macro, on transistors, one mismatch sample a run
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param fclk=10e6 duty=0.5 en_at=0.2u
.include harness.inc
* Sparse 1.3, the solver of its recorded runs: KLU (benches/harness_core.inc) has not been run with d_cosim
.options sparse

* inputs at the common mode, through 100 ohm a side
rip vcm_src inp 100
rin vcm_src inn 100

* trim controller with the tester's fuse step (tb/trim_cosim.sv), in Icarus through d_cosim
* din = {clk, rst_n, start, cmp_out}, dout = {cal swap cmp_clk code[5:0] done trim_code[5:0]}
vrst rst_src 0 pwl(0 0 0.3u 0 0.301u {vdd})
* start at 6.52 us, after which the trim takes 32 + 2 x 6 x 32 clock periods (41.6 us)
vstart start_src 0 pwl(0 0 6.52u 0 6.521u {vdd} 7u {vdd} 7.001u 0)
aread [clk rst_src start_src cmp_out] [d_clk d_rst d_start d_cmp] trim_in
.model trim_in adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=50p fall_delay=50p)
atrim [d_clk d_rst d_start d_cmp] [d_cal d_swap d_cmpclk d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_done d_k5 d_k4 d_k3 d_k2 d_k1 d_k0] trim_vvp
.model trim_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_cosim.vvp"]
adrive [d_cal d_swap d_cmpclk d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] [cal_src swap_src cmpclk_src t5_src t4_src t3_src t2_src t1_src t0_src] trim_out
aread2 [d_done d_k5 d_k4 d_k3 d_k2 d_k1 d_k0] [done k5 k4 k3 k2 k1 k0] trim_out
.model trim_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=0.5n t_fall=0.5n)
* the controller's pad drivers
rcal cal_src cal 200
rswap swap_src swap 200
rcmpclk cmpclk_src cmp_clk 200
rt5 t5_src t5 200
rt4 t4_src t4 200
rt3 t3_src t3 200
rt2 t2_src t2 200
rt1 t1_src t1 200
rt0 t0_src t0 200
* the bridges' own loads on the read-back nets
rdone done 0 1meg
rk5 k5 0 1meg
rk4 k4 0 1meg
rk3 k3 0 1meg
rk2 k2 0 1meg
rk1 k1 0 1meg
rk0 k0 0 1meg

.save v(adcbp) v(adcbn) v(adcrbp) v(adcrbn) v(adcrefp) v(adcrefn) v(smp) v(done) v(k5) v(k4) v(k3) v(k2) v(k1) v(k0) v(cal)
* About 35 CPU-minutes a run at tt, so this bench runs by hand (make trim-transistor), outside CI.
.tran 1n 52.6u
.control
run
set wr_singlescale
set wr_vecnames
wrdata adc.dat v(adcbp) v(adcbn) v(adcrbp) v(adcrbn) v(adcrefp) v(adcrefn) v(smp) v(done) v(k5) v(k4) v(k3) v(k2) v(k1) v(k0) v(cal)
.endc
.end
