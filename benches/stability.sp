* stability bench: integ2's and integ3's loops, the CMFB loops and the bias cell's loops with their real loads
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param clk_lo=0 clk_hi=1
.param vz2=0 iz2=0 vz3=0 iz3=0 sumcm1=0.5 sumcm2=0.5 sumcm3=0.5 ocm1=0 ocm2=0 ocm3=0
.param t_dm13=1 t_dm2=1 t_ocm=1 t_cmi=1 t_trn=1 t_trp=1 t_gc=1 t_gt=1 t_gn=1 t_cmc=1
.include ladder_harness.inc
* KLU: the same figures as Sparse 1.3 in less time
.options klu

* Middlebrook probes at OTA2's and OTA3's gates, v(g) - v(s) = +-vz/2 and +-iz/2 into the summing nodes
vz2p g2p s2p dc 0 ac {vz2/2}
vz2n g2n s2n dc 0 ac {-vz2/2}
iz2p 0 s2p dc 0 ac {iz2/2}
iz2n 0 s2n dc 0 ac {-iz2/2}
vz3p g3p s3p dc 0 ac {vz3/2}
vz3n g3n s3n dc 0 ac {-vz3/2}
iz3p 0 s3p dc 0 ac {iz3/2}
iz3n 0 s3n dc 0 ac {-iz3/2}

* DC bleeds, bench only, as in the loop bench
* Each summing node bleeds to the common mode that it holds at the end of the phase in the clocked run, and each
* CMFB node is fed through 10 Mohm from a copy of its own law, offset by its departure from that law there.
rb1p s1p v1n 10g
rb1n s1n v1p 10g
rb2p s2p v2n 10g
rb2n s2n v2p 10g
rb3p s3p v3n 10g
rb3n s3n v3p 10g
vsb1 sb1 0 {sumcm1}
vsb2 sb2 0 {sumcm2}
vsb3 sb3 0 {sumcm3}
rc1p s1p sb1 100meg
rc1n s1n sb1 100meg
rc2p s2p sb2 100meg
rc2n s2n sb2 100meg
rc3p s3p sb3 100meg
rc3n s3n sb3 100meg
bcm1 cmt1 0 v = v(vref) + (v(v1p) + v(v1n))/2 - v(vcm) + ocm1
rcm1 cmt1 xi1.cmc 10meg
bcm2 cmt2 0 v = v(vref) + (v(v2p) + v(v2n))/2 - v(vcm) + ocm2
rcm2 cmt2 xi2.cmc 10meg
bcm3 cmt3 0 v = v(vref) + (v(v3p) + v(v3n))/2 - v(vcm) + ocm3
rcm3 cmt3 xi3.cmc 10meg

* differential charge steps, 20 fC a side through 50 fF
* Each disturbance comes through a kit capacitor from a 50 ohm source with a 0.2 ns edge, and the capacitors stay
* on their nodes in every run.
vq13p q13p_s 0 pwl(0 0 {t_dm13} 0 {t_dm13+0.2n} 0.4)
vq13n q13n_s 0 pwl(0 0 {t_dm13} 0 {t_dm13+0.2n} -0.4)
rq13p q13p_s q13p 50
rq13n q13n_s q13n 50
xq1p s1p q13p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xq1n s1n q13n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xq3p s3p q13p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xq3n s3n q13n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
vq2p q2p_s 0 pwl(0 0 {t_dm2} 0 {t_dm2+0.2n} 0.4)
vq2n q2n_s 0 pwl(0 0 {t_dm2} 0 {t_dm2+0.2n} -0.4)
rq2p q2p_s q2p 50
rq2n q2n_s q2n 50
xq2p s2p q2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xq2n s2n q2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* common-mode kick into every output pair, and the step on the CMFB nodes
vko ko_s 0 pwl(0 0 {t_ocm} 0 {t_ocm+0.2n} 0.5)
rko ko_s ko 50
xko1p v1p ko sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xko1n v1n ko sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xko2p v2p ko sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xko2n v2n ko sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xko3p v3p ko sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xko3n v3n ko sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
vkc kc_s 0 pwl(0 0 {t_cmc} 0 {t_cmc+0.2n} 0.1)
rkc kc_s kc 50
xkc1 xi1.cmc kc sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xkc2 xi2.cmc kc sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xkc3 xi3.cmc kc sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* bias kicks into vcmi (0.2 pF), vtrimn, vtrimp, the gate lines gc and gt, and the core's gn (9 fF)
vkcmi kcmi_s 0 pwl(0 0 {t_cmi} 0 {t_cmi+0.2n} 0.25)
rkcmi kcmi_s kcmi 50
xkcmi vcmi kcmi sky130_fd_pr__cap_mim_m3_1 w=10 l=10
vktrn ktrn_s 0 pwl(0 0 {t_trn} 0 {t_trn+0.2n} 0.25)
rktrn ktrn_s ktrn 50
xktrn vtrimn ktrn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
vktrp ktrp_s 0 pwl(0 0 {t_trp} 0 {t_trp+0.2n} 0.25)
rktrp ktrp_s ktrp 50
xktrp vtrimp ktrp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
vkgc kgc_s 0 pwl(0 0 {t_gc} 0 {t_gc+0.2n} 0.25)
rkgc kgc_s kgc 50
xkgc xbias.gc kgc sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
vkgt kgt_s 0 pwl(0 0 {t_gt} 0 {t_gt+0.2n} 0.25)
rkgt kgt_s kgt 50
xkgt xbias.gt kgt sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
vkgn kgn_s 0 pwl(0 0 {t_gn} 0 {t_gn+0.2n} 0.25)
rkgn kgn_s kgn 50
xkgn xbias.gn kgn sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* clocked run, the operating points to compare, then a 5 fC step on each CMFB node at 1.62 us
* The CMFB and summing nodes float and the step is small. The default charge tolerance (10 fC) left a false
* plateau of 13 % in integ3's common-mode recovery at ss_cold, gone at 1e-18 C or with a 0.1 ns step. An option
* given in .control holds only until the next reset, so chgtol follows the reset.
alterparam t_cmc=1.62u
reset
option chgtol=1e-18
tran 0.5n 2.15u
wrdata stab_tran.dat v(v1p) v(v1n) v(s1p) v(s1n) v(xi1.cmc) v(v2p) v(v2n) v(s2p) v(s2n) v(xi2.cmc) v(v3p) v(v3n) v(s3p) v(s3n) v(xi3.cmc) v(ph1e) v(ph2e) v(vcmi) v(vcm) v(vtrimp) v(vtrimn) v(kc_s)
let vh = 0.5*v(vdd)[0]
meas tran tf_ph1 when v(ph1e)=$&vh fall=1 td=1.45u
meas tran tf_ph2 when v(ph2e)=$&vh fall=1 td=1.45u
let tr_ph1 = tf_ph1 - 0.3e-9
let tr_ph2 = tf_ph2 - 0.3e-9
let scm1 = (v(s1p) + v(s1n))/2
let scm2 = (v(s2p) + v(s2n))/2
let scm3 = (v(s3p) + v(s3n))/2
meas tran c1_ph1 find scm1 at=$&tr_ph1
meas tran c2_ph1 find scm2 at=$&tr_ph1
meas tran c3_ph1 find scm3 at=$&tr_ph1
meas tran c1_ph2 find scm1 at=$&tr_ph2
meas tran c2_ph2 find scm2 at=$&tr_ph2
meas tran c3_ph2 find scm3 at=$&tr_ph2
set c1ph1 = $&c1_ph1
set c2ph1 = $&c2_ph1
set c3ph1 = $&c3_ph1
set c1ph2 = $&c1_ph2
set c2ph2 = $&c2_ph2
set c3ph2 = $&c3_ph2
* each CMFB node's departure from its law at the phase's end (switch charge and, hot, leakage), which the frozen
* phase's feed keeps, so that the outputs' common mode sits where the clocked run leaves it
let law1 = v(xi1.cmc) - v(vref) - (v(v1p) + v(v1n))/2 + v(vcm)
let law2 = v(xi2.cmc) - v(vref) - (v(v2p) + v(v2n))/2 + v(vcm)
let law3 = v(xi3.cmc) - v(vref) - (v(v3p) + v(v3n))/2 + v(vcm)
meas tran o1_ph1 find law1 at=$&tr_ph1
meas tran o2_ph1 find law2 at=$&tr_ph1
meas tran o3_ph1 find law3 at=$&tr_ph1
meas tran o1_ph2 find law1 at=$&tr_ph2
meas tran o2_ph2 find law2 at=$&tr_ph2
meas tran o3_ph2 find law3 at=$&tr_ph2
set o1ph1 = $&o1_ph1
set o2ph1 = $&o2_ph1
set o3ph1 = $&o3_ph1
set o1ph2 = $&o1_ph2
set o2ph2 = $&o2_ph2
set o3ph2 = $&o3_ph2
alterparam t_cmc=1

* ph2 frozen (CLK low)
alterparam clk_lo=0
alterparam clk_hi=0
alterparam sumcm1=$c1ph2
alterparam sumcm2=$c2ph2
alterparam sumcm3=$c3ph2
alterparam ocm1=$o1ph2
alterparam ocm2=$o2ph2
alterparam ocm3=$o3ph2
reset
op
print v(v1p) v(v1n) v(s1p) v(s1n) v(xi1.cmc) v(v2p) v(v2n) v(s2p) v(s2n) v(xi2.cmc) v(v3p) v(v3n) v(s3p) v(s3n) v(xi3.cmc) v(ph1e) v(ph2e) > stab_op_ph2.txt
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
alterparam vz3=1
reset
ac dec 20 1k 10g
wrdata loop3_v_ph2.dat v(s3p) v(s3n) v(g3p) v(g3n)
alterparam vz3=0
alterparam iz3=1
reset
ac dec 20 1k 10g
wrdata loop3_i_ph2.dat i(vz3p) i(vz3n)
alterparam iz3=0
* disturbance times, integ2's step first in ph2, where the other two read V2
alterparam t_dm2=30n
alterparam t_dm13=130n
alterparam t_ocm=230n
alterparam t_cmi=330n
alterparam t_trn=430n
alterparam t_trp=530n
alterparam t_gc=630n
alterparam t_gt=1230n
alterparam t_gn=1830n
* one disturbance at a time, each with room to settle
reset
option reltol=1e-4
tran 0.5n 2.03u
wrdata kick_ph2.dat v(v1p) v(v1n) v(v2p) v(v2n) v(v3p) v(v3n) v(vcmi) v(vtrimn) v(vtrimp) v(xbias.gc) v(xbias.gt) v(xbias.gn) v(ph1e) v(ph2e) v(q13p_s) v(q2p_s) v(ko_s) v(kcmi_s) v(ktrn_s) v(ktrp_s) v(kgc_s) v(kgt_s) v(kgn_s)
alterparam t_dm13=1
alterparam t_dm2=1
alterparam t_ocm=1
alterparam t_cmi=1
alterparam t_trn=1
alterparam t_trp=1
alterparam t_gc=1
alterparam t_gt=1
alterparam t_gn=1

* ph1 frozen (CLK high)
alterparam clk_lo=1
alterparam clk_hi=1
alterparam sumcm1=$c1ph1
alterparam sumcm2=$c2ph1
alterparam sumcm3=$c3ph1
alterparam ocm1=$o1ph1
alterparam ocm2=$o2ph1
alterparam ocm3=$o3ph1
reset
op
print v(v1p) v(v1n) v(s1p) v(s1n) v(xi1.cmc) v(v2p) v(v2n) v(s2p) v(s2n) v(xi2.cmc) v(v3p) v(v3n) v(s3p) v(s3n) v(xi3.cmc) v(ph1e) v(ph2e) > stab_op_ph1.txt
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
alterparam vz3=1
reset
ac dec 20 1k 10g
wrdata loop3_v_ph1.dat v(s3p) v(s3n) v(g3p) v(g3n)
alterparam vz3=0
alterparam iz3=1
reset
ac dec 20 1k 10g
wrdata loop3_i_ph1.dat i(vz3p) i(vz3n)
alterparam iz3=0
alterparam t_dm13=30n
alterparam t_dm2=130n
alterparam t_ocm=230n
alterparam t_cmi=330n
alterparam t_trn=430n
alterparam t_trp=530n
alterparam t_gc=630n
alterparam t_gt=1230n
alterparam t_gn=1830n
* one disturbance at a time, each with room to settle
reset
option reltol=1e-4
tran 0.5n 2.03u
wrdata kick_ph1.dat v(v1p) v(v1n) v(v2p) v(v2n) v(v3p) v(v3n) v(vcmi) v(vtrimn) v(vtrimp) v(xbias.gc) v(xbias.gt) v(xbias.gn) v(ph1e) v(ph2e) v(q13p_s) v(q2p_s) v(ko_s) v(kcmi_s) v(ktrn_s) v(ktrp_s) v(kgc_s) v(kgt_s) v(kgn_s)
.endc
.end
