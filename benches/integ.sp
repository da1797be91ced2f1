* KORUND-LADDER integ: settling of the first integrator to 0.1 % of a full-scale step (R5, R6)
* integ1 with the macro's clock generator, bias, trim DAC and integ2 as its load (benches/integ_harness.inc).
* The differential input steps from -0.5 V to +0.5 V (full scale) during ph2 of period 29, so that C4 samples it
* on ph1 of period 30 and dumps it on ph2 of period 30: V1 steps by C4/(C7 + C5) x 1 V = 0.2705 V. It steps back at
* 3.475 us; V1 settles back by 6.5 us, and the same step is taken again in period 65, whose ph2 is held for a
* further 1 us (CLK held low from 6.552 us to 7.6 us): V1 at 7.59 us is that step's final value (R6).
* Figures (schematic, benches/post_integ.py): settle_ns (from the later of ph2 and ph2e rising to the last
* instant V1 is more than 0.1 % of the step from the final value), window_ns (from that start to ph2e falling),
* err_window_pct (V1's error at ph2e's fall, in % of the step), step_err_pct (the step from V1 1 ns before ph1e falls
* to the final value, against the capacitor ratio). A step more than 1 % from the ratio's prediction has no settling
* time, and the run fails.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param clk_lo=0 clk_hi=1 hold_from=6.552u hold_to=7.6u
.param vin_a=-0.5 vin_b=0.5 t_ab=2.975u t_ba=3.475u t_ab2=6.475u t_ba2=7.65u
.include integ_harness.inc
rjp g1p s1p 1m
rjn g1n s1n 1m
rj2p g2p s2p 1m
rj2n g2n s2n 1m
.save v(v1p) v(v1n) v(ph1e) v(ph2) v(ph2e)
.tran 0.25n 7.7u
.control
run
set wr_singlescale
set wr_vecnames
wrdata integ.dat v(v1p) v(v1n) v(ph1e) v(ph2) v(ph2e)
.endc
.end
