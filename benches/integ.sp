* integ bench: settling of the first integrator to 0.1 % of a full-scale step
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
* The input steps by 1 V during ph2 of period 29, so that V1 steps by C4 / (C7 + C5) x 1 V = 0.2705 V in period
* 30's ph2. The same step comes again in period 65, whose ph2 is held 1 us longer (CLK low from 6.552 to 7.6 us),
* so V1 at 7.59 us is its final value.
.param clk_lo=0 clk_hi=1 hold_from=6.552u hold_to=7.6u
.param vin_a=-0.5 vin_b=0.5 t_ab=2.975u t_ba=3.475u t_ab2=6.475u t_ba2=7.65u
.include integ_harness.inc
* KLU: the same figures as Sparse 1.3 in less time
.options klu
* OTA1's and OTA2's gates joined to their summing nodes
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
