* ota: fully differential folded-cascode OTA, one design for integ1, integ2 and integ3
.subckt ota inp inn outp outn cmfb vbp vbpc vbnc vbn vdd vss
xcore inp inn outp outn cmfb fn fp vbp vbpc vbnc vbn vdd vss ota_core
* estimate: folding nodes and outputs, routing of the drawn cell
cw_fn fn vss 5f
* estimate
cw_fp fp vss 5f
* estimate
cw_on outn vss 10f
* estimate
cw_op outp vss 10f
.ends ota

* ota_core: the devices alone, as drawn in integ1 (undrawn integ2 and integ3 use ota with its wire loads)
.subckt ota_core inp inn outp outn cmfb fn fp vbp vbpc vbnc vbn vdd vss
* tail, 32 fingers of the vbp diode (32 Iu)
* L = 0.5 and 2.8 uA/um give a Vdsat near 0.2 V. With the inputs at vcmi = 0.5 V it keeps Vsd = 0.56 V at ss_cold,
* where 0.15 V is needed.
xmt  tail vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     w=4  l=0.5  mult=32 m=32 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pair, lvt, 24 fingers of the bias core's device each (16 Iu)
* The core makes the pair's gm follow 1/R of res_high_po. At 0.37 uA/um the pair is in weak inversion for a gm/Id
* near 14 (2.53 mS at tt, 2.10 mS at ss_hot). L = 0.5 doubles the ro of L = 0.35, so that less signal is lost at
* dn, and the body on the tail (own n-well) keeps Vsg and the tail's headroom steady. A rise of inp lowers the
* current into fn, so that outn falls and outp - outn = A (inp - inn).
xm1  dn   inp  tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 mult=24 m=24 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2  dp   inn  tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 mult=24 m=24 ad=5.8 as=5.8 pd=40.58 ps=40.58
* input cascodes, gate on vss so that no bias line is needed
* Their Vsg (0.57 V at tt, 0.83 V at ss_cold) holds the pair's drains near its gates and leaves 0.3 to 0.6 V above
* the folding node against a Vdsat of 0.09 to 0.19 V. They raise the input side of the folding node from the
* pair's ro (about 7 kohm) to over 100 kohm. Bodies on the tail keep their n-well capacitance off dn.
xmi1 fn   vss  dn   tail   sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 mult=24 m=24 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmi2 fp   vss  dp   tail   sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 mult=24 m=24 ad=1.45 as=1.45 pd=10.58 ps=10.58
* folding sinks, 48 fingers at 0.5 Iu as in bias
* L = 2 for an ro near 19 kohm, which limits the NMOS side's output resistance. Vds = Iu rx = 0.26 V (0.28 V at
* ss_hot) against a Vdsat of 0.15 V (0.18 V).
xmn1 fn   vbn  vss  vss  sky130_fd_pr__nfet_01v8     w=3.75 l=2 mult=48 m=48 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xmn2 fp   vbn  vss  vss  sky130_fd_pr__nfet_01v8     w=3.75 l=2 mult=48 m=48 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
* NMOS cascodes, 8 fingers at 3.7 uA/um
* gm = 1.2 mS puts the folding-node pole near 0.8 GHz, and gm ro is about 135.
xmc1 outn vbnc fn   vss  sky130_fd_pr__nfet_01v8     w=3  l=0.5  mult=8 m=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmc2 outp vbnc fp   vss  sky130_fd_pr__nfet_01v8     w=3  l=0.5  mult=8 m=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
* PMOS cascodes, 8 fingers, keep 0.29 V or more at an output of 1.15 V and vdd 1.71 V (Vdsat 0.18 V)
xmpc1 outn vbpc pn  vdd  sky130_fd_pr__pfet_01v8     w=6  l=0.5  mult=8 m=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpc2 outp vbpc pp  vdd  sky130_fd_pr__pfet_01v8     w=6  l=0.5  mult=8 m=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
* PMOS output sources on cmfb, 8 fingers at 1.85 uA/um
* Vdsat is about 0.17 V within Vsd = Iu ry = 0.26 V. L = 0.5 keeps the cmfb gate near 0.5 pF, so that the CM loop
* stays fast. At cmfb = vref they carry exactly sink minus half tail.
xmp1 pn   cmfb vdd  vdd  sky130_fd_pr__pfet_01v8     w=6  l=0.5  mult=8 m=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2 pp   cmfb vdd  vdd  sky130_fd_pr__pfet_01v8     w=6  l=0.5  mult=8 m=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
* output compensation, 0.6 pF a side
* It slows the hold-phase loop (beta about 0.8, the faster one) to about 120 MHz at tt, for 67 deg or more against
* the poles at dn and fn, while the transfer loop keeps tau = 3.9 ns at ss_hot.
xcx1 outp vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcx2 outn vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
.ends ota_core
