* integ3: last integrator of the LDI leapfrog, the load-terminated end, driving the outputs
.subckt integ3 v2p v2n v3p v3n sump sumn gp gn vcm vcmi vbp vbpc vbnc vbn vref
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd vss

* --- OTA3 and its common-mode feedback, inputs gp gn joined to sump sumn by the parent as in integ1
xota gp gn v3p v3n cmc vbp vbpc vbnc vbn vdd vss ota
xcmfb v3p v3n vcm vref cmc ph1 ph1b ph2 ph2b vdd vss cmfb

* --- C13: integrating capacitors, outn -> inp and outp -> inn
* C13 (V3[n] - V3[n-1]) = -C11 V2[n] - C12 V3[n], with C13 = C11 / 0.370889 as in integ1 and C11 = C12 = 10 units.
* A left plate on X_n with its right plate on inp adds -C X / C13 to V3. V3 holds in ph1, when integ2's C9, the
* ADC and, during trim, the comparator read it.
xc13a sump v3n sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=26 mf=26
xc13at sump v3n sky130_fd_pr__cap_mim_m3_1 w=6.728 l=7
xc13b sumn v3p sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=26 mf=26
xc13bt sumn v3p sky130_fd_pr__cap_mim_m3_1 w=6.728 l=7

* --- C11: from V2, non-delayed on ph2 (inp side sees v2n)
xc11a r11a l11a sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=10 mf=10
xs11a_sig v2n l11a ph2 ph2b vdd vss tgate
xs11a_cm vcm l11a ph1 ph1b vdd vss tgate
xs11a_sum r11a sump ph2e vss nsw
xs11a_rst r11a vcmi ph1e vss nsw
xc11b r11b l11b sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=10 mf=10
xs11b_sig v2p l11b ph2 ph2b vdd vss tgate
xs11b_cm vcm l11b ph1 ph1b vdd vss tgate
xs11b_sum r11b sumn ph2e vss nsw
xs11b_rst r11b vcmi ph1e vss nsw

* --- C12: damping from V3, non-delayed on ph2 (inp side sees v3n)
xc12a r12a l12a sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=10 mf=10
xs12a_sig v3n l12a ph2 ph2b vdd vss tgate
xs12a_cm vcm l12a ph1 ph1b vdd vss tgate
xs12a_sum r12a sump ph2e vss nsw
xs12a_rst r12a vcmi ph1e vss nsw
xc12b r12b l12b sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=10 mf=10
xs12b_sig v3p l12b ph2 ph2b vdd vss tgate
xs12b_cm vcm l12b ph1 ph1b vdd vss tgate
xs12b_sum r12b sumn ph2e vss nsw
xs12b_rst r12b vcmi ph1e vss nsw

* --- output load, 8.5 x 8.5 um MIM a side (about 0.15 pF)
* In ph2, C12 in parallel with C13 makes OTA3's loop the fastest in the macro (148 MHz at ss, 1.71 V, -40 C with
* low MIM and resistors). Without this load a charge step settled V3 before V2 came back from the dip that the same
* step puts on it through C11, and V2's return carried V3 12.6 % past its final value. With it the two recoveries
* overlap (8.2 % there, 2.6 % at ff, 1.71 V, 105 C).
xcl3p v3p vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcl3n v3n vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* --- estimated wire loads
* estimate: summing node
cw_sump sump vss 25f
* estimate: as sump
cw_sumn sumn vss 25f
* estimate: output: C13's metal3 bottom plate (1400 um^2) and routing to integ2, the pins and the comparator
cw_v3p v3p vss 100f
* estimate: as v3p
cw_v3n v3n vss 100f
* estimate: left plates (10 U bottom plates) and switch wiring
cw_l11a l11a vss 25f
* estimate: as l11a
cw_l11b l11b vss 25f
* estimate: as l11a
cw_l12a l12a vss 25f
* estimate: as l11a
cw_l12b l12b vss 25f
* estimate: right plates
cw_r11a r11a vss 8f
* estimate: as r11a
cw_r11b r11b vss 8f
* estimate: as r11a
cw_r12a r12a vss 8f
* estimate: as r11a
cw_r12b r12b vss 8f
.ends integ3
