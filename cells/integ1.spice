* integ1: first integrator of the LDI leapfrog, the source-terminated end of the ladder
.subckt integ1 vinp vinn v1p v1n v2p v2n sump sumn gp gn cal vcm vcmi vbp vbpc vbnc vbn vref
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd vss

* --- OTA1 and its common-mode feedback
* The OTA's inputs gp gn are ports of their own, which the parent joins to sump sumn, so that the loop bench can
* break the differential loop there. In the drawn block they are two labelled pieces of one net, joined at the top
* level.
xota gp gn v1p v1n cmc ota_fn ota_fp vbp vbpc vbnc vbn vdd vss ota_core
xcmfb v1p v1n vcm vref cmc ph1 ph1b ph2 ph2b vdd vss cmfb_core

* --- C7: integrating capacitors, outn -> inp and outp -> inn, bottom plate on the output
* C7 (V1[n] - V1[n-1]) = C4 Vin[n-1/2] - C5 V1[n] - C6 V2[n] + Qdac, with C7 = C4 / 0.370889, 26 units and one
* 6.728 x 7 um unit. A left plate on X_p with its right plate on inp adds +C X / C7 to V1 = v1p - v1n, and trim
* charge +q into sump raises V1 by 2q / C7.
xc7a sump v1n sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=26 mf=26
xc7at sump v1n sky130_fd_pr__cap_mim_m3_1 w=6.728 l=7
xc7b sumn v1p sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=26 mf=26
xc7bt sumn v1p sky130_fd_pr__cap_mim_m3_1 w=6.728 l=7

* --- cal gating, g1 = ph1 and not cal for C4's input switch, c1 = ph1 and cal for its vcm switch
xical cal calb vdd vss integ1_inv
xng1 ph1b cal g1 vdd vss integ1_nor2
xig1 g1 g1b vdd vss integ1_inv
xnc1 ph1b calb c1 vdd vss integ1_nor2
xic1 c1 c1b vdd vss integ1_inv

* --- C4: input branch, samples on ph1, dumps on ph2 (inp side samples vinn, inn side samples vinp)
* Ten 7 x 7 um units (1.0225 pF), near 1 pF for kT/C and the prefilter's 1.1 % loading. Virtual-ground plates at
* vcmi switch through nsw on the early phases, which open first, and signal plates through tgate.
xc4a r4a l4a sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=10 mf=10
xs4a_in vinn l4a g1 g1b vdd vss s4a_t s4a_g s4a_b s4a_x bootsw_core
xs4a_cal vcm l4a c1 c1b vdd vss tgate
xs4a_dump vcm l4a ph2 ph2b vdd vss tgate
xs4a_rst r4a vcmi ph1e vss nsw
xs4a_sum r4a sump ph2e vss nsw
xc4b r4b l4b sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=10 mf=10
xs4b_in vinp l4b g1 g1b vdd vss s4b_t s4b_g s4b_b s4b_x bootsw_core
xs4b_cal vcm l4b c1 c1b vdd vss tgate
xs4b_dump vcm l4b ph2 ph2b vdd vss tgate
xs4b_rst r4b vcmi ph1e vss nsw
xs4b_sum r4b sumn ph2e vss nsw

* --- C5: damping from V1, non-delayed on ph2 (inp side sees v1n)
xc5a r5a l5a sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=10 mf=10
xs5a_sig v1n l5a ph2 ph2b vdd vss tgate
xs5a_cm vcm l5a ph1 ph1b vdd vss tgate
xs5a_sum r5a sump ph2e vss nsw
xs5a_rst r5a vcmi ph1e vss nsw
xc5b r5b l5b sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=10 mf=10
xs5b_sig v1p l5b ph2 ph2b vdd vss tgate
xs5b_cm vcm l5b ph1 ph1b vdd vss tgate
xs5b_sum r5b sumn ph2e vss nsw
xs5b_rst r5b vcmi ph1e vss nsw

* --- C6: from V2, non-delayed on ph2 (inp side sees v2n)
* V2 stands still in ph2, as integ2 transfers on ph1.
xc6a r6a l6a sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=10 mf=10
xs6a_sig v2n l6a ph2 ph2b vdd vss tgate
xs6a_cm vcm l6a ph1 ph1b vdd vss tgate
xs6a_sum r6a sump ph2e vss nsw
xs6a_rst r6a vcmi ph1e vss nsw
xc6b r6b l6b sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=10 mf=10
xs6b_sig v2p l6b ph2 ph2b vdd vss tgate
xs6b_cm vcm l6b ph1 ph1b vdd vss tgate
xs6b_sum r6b sumn ph2e vss nsw
xs6b_rst r6b vcmi ph1e vss nsw

.ends integ1

* integ1_inv, integ1_nor2: small static gates for the cal gating, which switches once a period
.subckt integ1_inv a y vdd vss
* about 0.1 ns edges into one switch control
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends integ1_inv

.subckt integ1_nor2 a b y vdd vss
* series PMOS doubled for a balanced rise
xpa m a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb y b m vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends integ1_nor2
