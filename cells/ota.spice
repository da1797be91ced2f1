* ota: fully differential folded-cascode OTA of KORUND-LADDER (one design for integ1, integ2, integ3)
*
* Ports: inp inn outp outn cmfb vbp vbpc vbnc vbn vdd vss
*   inp, inn   summing nodes, common mode vcmi = 0.5 V (pfet_01v8_lvt pair, NMOS-only switches there)
*   outp, outn outputs, common mode vcm = 0.9 V, +/-0.25 V a side at full scale
*   cmfb       gate of the PMOS output sources, driven by the switched-capacitor cmfb cell; nominal level
*              vref (the bias cell's replica of one OTA half makes vref the gate voltage at which the
*              PMOS sources carry exactly sink minus half tail)
*   vbp        tail gate (pfet_01v8 diode of one tail finger in bias)
*   vbpc vbnc  PMOS and NMOS cascode gates; they hold Vsd of the PMOS sources and Vds of the NMOS sinks
*              at Iu * R (about 0.26 V at tt) through res_high_po in bias
*   vbn        NMOS folding-sink gate (low-voltage cascode diode in bias)
*
* Unit current Iu (11.1 uA at tt) comes from the constant-gm core of bias, built from one finger of the
* input device, so the pair's gm follows 1/R of res_high_po.  Currents in Iu: tail 32, input 16 a side,
* folding sink 24 a side, output branch 8 a side.  Supply current 48 Iu = 543 uA, 0.98 mW at tt
* (491 uA at ss_hot, 348 uA at ss_cold, 595 uA at ff_cold).  The CMFB draws no static current.
* Signal path: inp -> xm1 -> dn -> input cascode xmi1 -> fn -> NMOS cascode xmc1 -> outn; a rise of inp
* lowers the current into fn, the cascode under outn carries more and outn falls:
* outp - outn = A * (inp - inn).
* Schematic figures (benches ota_ac, ota_step): A0 68.1 to 71.7 dB, 65.6 dB or more at vod = +/-0.5 V;
* gm of each input transistor 2.10 mS at ss_hot; phase margin >= 67 deg (hold) and >= 79 deg (transfer)
* at every corner; 0.37 V step to 0.1% in 23 ns at ss_hot.
*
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

* ota_core: the devices alone, as drawn in integ1; the folding nodes fn fp are brought out for the wrapper's
* estimated wire loads (undrawn integ2 and integ3 use ota)
.subckt ota_core inp inn outp outn cmfb fn fp vbp vbpc vbnc vbn vdd vss
* tail: 32 fingers of the vbp diode; L = 0.5, Vdsat ~ 0.2 V at 2.8 uA/um; Vsd 0.56 V at ss_cold with the
* inputs at 0.5 V (>= 0.15 V needed)
xmt  tail vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     w=4  l=0.5  mult=32 m=32 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pair: 24 fingers of the core device each (16 Iu), 0.37 uA/um, weak inversion for gm/Id ~ 14:
* gm 2.53 mS at tt, 2.10 mS at ss_hot; L = 0.5 for twice the ro of L = 0.35 (less signal lost at dn);
* body tied to the tail (own n-well) so that Vsg and the tail's headroom do not move
xm1  dn   inp  tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 mult=24 m=24 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2  dp   inn  tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 mult=24 m=24 ad=5.8 as=5.8 pd=40.58 ps=40.58
* input cascodes, gate on vss (no bias line needed): their Vsg (0.57 V at tt, 0.83 V at ss_cold) sets
* the pair's drains near its gates and leaves 0.3 to 0.6 V above the folding node (Vdsat 0.09 to
* 0.19 V); they raise the input side of the folding node from ro of the pair (~7 kohm) to > 100 kohm.
* Bodies on the tail keep their n-well capacitance off dn
xmi1 fn   vss  dn   tail   sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 mult=24 m=24 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmi2 fp   vss  dp   tail   sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 mult=24 m=24 ad=1.45 as=1.45 pd=10.58 ps=10.58
* folding sinks: 48 fingers (0.5 Iu each, as in bias); L = 2 for ro ~ 19 kohm, the limit of the NMOS
* side's output resistance; Vdsat 0.15 V at tt (0.18 V at ss_hot), Vds = Iu * rx = 0.26 V (0.28 V)
xmn1 fn   vbn  vss  vss  sky130_fd_pr__nfet_01v8     w=3.75 l=2 mult=48 m=48 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xmn2 fp   vbn  vss  vss  sky130_fd_pr__nfet_01v8     w=3.75 l=2 mult=48 m=48 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
* NMOS cascodes: 8 fingers at 3.7 uA/um; gm 1.2 mS puts the folding-node pole near 0.8 GHz; gm*ro ~ 135
xmc1 outn vbnc fn   vss  sky130_fd_pr__nfet_01v8     w=3  l=0.5  mult=8 m=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmc2 outp vbnc fp   vss  sky130_fd_pr__nfet_01v8     w=3  l=0.5  mult=8 m=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
* PMOS cascodes: 8 fingers; Vsd >= 0.29 V left at an output of 1.15 V and vdd = 1.71 V (Vdsat 0.18 V)
xmpc1 outn vbpc pn  vdd  sky130_fd_pr__pfet_01v8     w=6  l=0.5  mult=8 m=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpc2 outp vbpc pp  vdd  sky130_fd_pr__pfet_01v8     w=6  l=0.5  mult=8 m=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
* PMOS output sources, driven by the CMFB: 8 fingers, 1.85 uA/um for Vdsat ~ 0.17 V within Vsd = Iu * ry
* = 0.26 V; L = 0.5 keeps the cmfb gate at ~0.5 pF so that the CM loop stays fast
xmp1 pn   cmfb vdd  vdd  sky130_fd_pr__pfet_01v8     w=6  l=0.5  mult=8 m=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2 pp   cmfb vdd  vdd  sky130_fd_pr__pfet_01v8     w=6  l=0.5  mult=8 m=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
* output compensation, 0.6 pF a side: slows the hold-phase loop (beta ~ 0.8, the faster loop) to ~120 MHz at
* tt for >= 67 deg against the poles at dn and fn; the transfer loop keeps tau = 3.9 ns at ss_hot
xcx1 outp vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcx2 outn vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
.ends ota_core
