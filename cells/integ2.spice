* integ2: middle integrator of the LDI leapfrog, the ladder's series inductor
.subckt integ2 v1p v1n v3p v3n v2p v2n sump sumn gp gn vcm vcmi vbp vbpc vbnc vbn vref
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd vss

* --- OTA2 and its common-mode feedback, inputs gp gn joined to sump sumn by the parent as in integ1
xota gp gn v2p v2n cmc vbp vbpc vbnc vbn vdd vss ota
xcmfb v2p v2n vcm vref cmc ph1 ph1b ph2 ph2b vdd vss cmfb

* --- C10: integrating capacitors, outn -> inp and outp -> inn
* C10 (V2[n] - V2[n-1]) = C8 V1[n-1] + C9 V3[n-1], with C10 = C8 / 0.156434, 25 units and one 3.926 x 7 um unit.
* A left plate on X_p with its right plate on inp adds +C X / C10 to V2. Against the small inputs C10 makes this
* the lightest-loaded OTA, with a feedback factor of 0.75 in transfer.
xc10a sump v2n sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=25 mf=25
xc10at sump v2n sky130_fd_pr__cap_mim_m3_1 w=3.926 l=7
xc10b sumn v2p sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=25 mf=25
xc10bt sumn v2p sky130_fd_pr__cap_mim_m3_1 w=3.926 l=7

* --- C8: from V1, non-delayed on ph1 (inp side sees v1p)
* Four units (0.409 pF), the smallest pair whose kT/C stays under the first integrator's. V1 and V3 stand still in
* ph1, as integ1 and integ3 transfer on ph2.
xc8a r8a l8a sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=4 mf=4
xs8a_sig v1p l8a ph1 ph1b vdd vss tgate
xs8a_cm vcm l8a ph2 ph2b vdd vss tgate
xs8a_sum r8a sump ph1e vss nsw
xs8a_rst r8a vcmi ph2e vss nsw
xc8b r8b l8b sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=4 mf=4
xs8b_sig v1n l8b ph1 ph1b vdd vss tgate
xs8b_cm vcm l8b ph2 ph2b vdd vss tgate
xs8b_sum r8b sumn ph1e vss nsw
xs8b_rst r8b vcmi ph2e vss nsw

* --- C9: from V3, non-delayed on ph1 (inp side sees v3p)
xc9a r9a l9a sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=4 mf=4
xs9a_sig v3p l9a ph1 ph1b vdd vss tgate
xs9a_cm vcm l9a ph2 ph2b vdd vss tgate
xs9a_sum r9a sump ph1e vss nsw
xs9a_rst r9a vcmi ph2e vss nsw
xc9b r9b l9b sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=4 mf=4
xs9b_sig v3n l9b ph1 ph1b vdd vss tgate
xs9b_cm vcm l9b ph2 ph2b vdd vss tgate
xs9b_sum r9b sumn ph1e vss nsw
xs9b_rst r9b vcmi ph2e vss nsw

* --- estimated wire loads
* estimate: summing node: two right plates' wiring and the OTA input routing
cw_sump sump vss 25f
* estimate: as sump
cw_sumn sumn vss 25f
* estimate: output: C10's metal3 bottom plate (1300 um^2) and routing to integ1 and integ3
cw_v2p v2p vss 90f
* estimate: as v2p
cw_v2n v2n vss 90f
* estimate: left plates (4 U bottom plates, 205 um^2) and switch wiring
cw_l8a l8a vss 15f
* estimate: as l8a
cw_l8b l8b vss 15f
* estimate: as l8a
cw_l9a l9a vss 15f
* estimate: as l8a
cw_l9b l9b vss 15f
* estimate: right plates
cw_r8a r8a vss 6f
* estimate: as r8a
cw_r8b r8b vss 6f
* estimate: as r8a
cw_r9a r9a vss 6f
* estimate: as r8a
cw_r9b r9b vss 6f
.ends integ2
