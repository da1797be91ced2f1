* loop bench: phase margin of the first integrator's differential loop in both phases
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param clk_lo=0 clk_hi=1 hold_from=1 hold_to=1
.param vin_a=0 vin_b=0 t_ab=1 t_ba=1 t_ab2=1 t_ba2=1
.param vz=0 iz=0 vz2=0 iz2=0 sumcm=0.5
.include integ_harness.inc

* Middlebrook probe at OTA1's gates, v(g) - v(s) = +-vz/2 and +-iz/2 into the summing nodes, where the loop returns
vzp g1p s1p dc 0 ac {vz/2}
vzn g1n s1n dc 0 ac {-vz/2}
izp 0 s1p dc 0 ac {iz/2}
izn 0 s1n dc 0 ac {-iz/2}
* the same at OTA2's input gates (integ2, V1's load), printed beside integ1's
vz2p g2p s2p dc 0 ac {vz2/2}
vz2n g2n s2n dc 0 ac {-vz2/2}
iz2p 0 s2p dc 0 ac {iz2/2}
iz2n 0 s2n dc 0 ac {-iz2/2}

* DC bleeds, bench only
* They give the frozen circuit its operating point, and the loop's crossover near 100 MHz sees none of them (C7 is
* 590 ohm there). They are this low because the off switches leak. 1 Gohm left the gates 23 mV low at ss_hot, and
* 10 Gohm on the CMFB node left the output 30 mV off.
rb1p s1p v1n 10g
rb1n s1n v1p 10g
* integ1's summing nodes bleed to the common mode that they hold at the end of the phase in the clocked run
* Switch charge leaves them 1 to 8 mV off vcmi, and a bleed to vcmi itself put the frozen point 9 to 12 mV off.
vsb sb 0 {sumcm}
rc1p s1p sb 100meg
rc1n s1n sb 100meg
rb2p s2p v2n 10g
rb2n s2n v2p 10g
rc2p s2p vcmi 100meg
rc2n s2n vcmi 100meg
* each CMFB node fed from a copy of its own law, vref + output common mode - vcm
bcm1 cmt1 0 v = v(vref) + (v(v1p) + v(v1n))/2 - v(vcm)
rcm1 cmt1 xi1.cmc 10meg
bcm2 cmt2 0 v = v(vref) + (v(v2p) + v(v2n))/2 - v(vcm)
rcm2 cmt2 xi2.cmc 10meg

* bench-only pull-ups on the clock generator's enable latches
* The latches are set only by clock edges after en rises, so a frozen operating point may find them cleared and
* every phase low. The pull-ups hold them set, as a clocked start-up leaves them.
rqm xclk.m vdd 2k
rqs2 xclk.s2 vdd 2k
rqs1 xclk.s1 vdd 2k

.control
* clocked reference run, read at the ends of the phases by the post script
tran 0.1n 3u
set wr_singlescale
set wr_vecnames
wrdata loop_tran.dat v(v1p) v(v1n) v(s1p) v(s1n) v(xi1.cmc) v(ph1e) v(ph2e) v(vref) v(vcm) v(vcmi)
* the summing nodes' common mode 0.3 ns before each early phase's last fall
let vh = 0.5*v(vdd)[0]
meas tran tf_ph1 when v(ph1e)=$&vh fall=last
meas tran tf_ph2 when v(ph2e)=$&vh fall=last
let tr_ph1 = tf_ph1 - 0.3e-9
let tr_ph2 = tf_ph2 - 0.3e-9
let scm = (v(s1p) + v(s1n))/2
meas tran scm_ph1 find scm at=$&tr_ph1
meas tran scm_ph2 find scm at=$&tr_ph2
set scm1 = $&scm_ph1
set scm2 = $&scm_ph2
* ph2 frozen (CLK low), integ1's transfer phase
alterparam sumcm=$scm2
reset
op
print v(v1p) v(v1n) v(s1p) v(s1n) v(xi1.cmc) v(ph1e) v(ph2e) v(vref) v(vcm) v(vcmi) > loop_op_ph2.txt
alterparam vz=1
reset
ac dec 20 1k 10g
wrdata loop_v_ph2.dat v(s1p) v(s1n) v(g1p) v(g1n)
alterparam vz=0
alterparam iz=1
reset
ac dec 20 1k 10g
wrdata loop_i_ph2.dat i(vzp) i(vzn)
alterparam iz=0
alterparam vz2=1
reset
ac dec 20 1k 10g
wrdata loop2_v_ph2.dat v(s2p) v(s2n) v(g2p) v(g2n)
alterparam vz2=0
alterparam iz2=1
reset
ac dec 20 1k 10g
wrdata loop2_i_ph2.dat i(vz2p) i(vz2n)
alterparam iz2=0
* ph1 frozen (CLK high), integ1's hold phase
alterparam clk_lo=1
alterparam clk_hi=0
alterparam sumcm=$scm1
reset
op
print v(v1p) v(v1n) v(s1p) v(s1n) v(xi1.cmc) v(ph1e) v(ph2e) v(vref) v(vcm) v(vcmi) > loop_op_ph1.txt
alterparam vz=1
reset
ac dec 20 1k 10g
wrdata loop_v_ph1.dat v(s1p) v(s1n) v(g1p) v(g1n)
alterparam vz=0
alterparam iz=1
reset
ac dec 20 1k 10g
wrdata loop_i_ph1.dat i(vzp) i(vzn)
alterparam iz=0
alterparam vz2=1
reset
ac dec 20 1k 10g
wrdata loop2_v_ph1.dat v(s2p) v(s2n) v(g2p) v(g2n)
alterparam vz2=0
alterparam iz2=1
reset
ac dec 20 1k 10g
wrdata loop2_i_ph1.dat i(vz2p) i(vz2n)
alterparam iz2=0
.endc
.end
