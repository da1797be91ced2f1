* trimdac: 6-bit capacitive offset-trim DAC of KORUND-LADDER, charging the first integrator's summing nodes
*
* Ports: d5..d0 static code (0/vdd, from the trim controller or the fuses); phases from clkgen (ph1, ph1b,
* ph2, ph2b drive the two shared bottom-plate lines, ph1e and ph2e the top-plate switches; ph1eb and ph2eb are
* not used and are kept for the common phase bus); sump/sumn the summing nodes of integrator 1 (virtual ground
* at vcmi = 0.5 V during ph2); vcmi; vtrimp = 0.9 V and vtrimn = 0.45 V from the bias block's divider; vdd, vss.
*
* Code and sign. Offset binary: charge INTO sump per clock cycle (what the DAC's capacitors push into the node
* during ph2) Qp = (code - 32) x q, into sumn Qn = -Qp, with q = 1.40 fC at tt. Code 32 (100000) = 0. With the
* filter's DC gain V3d = -0.5 x Qd / C4 (Qd = Qp - Qn, C4 = 1.0 pF):
*     V3d = -LSB x (code - 32), LSB = 1.37 mV at tt: each code step UP moves the differential output
*     (outp - outn) DOWN by one LSB; code 0 gives +32 LSB, code 63 gives -31 LSB. A positive output offset needs
*     a higher code. The LSB is set above 1.25 mV so that 31 steps reach 40 mV at the weakest corner (ff_cold,
*     whose MIM and wiring ratio give the least step) while the largest step stays under 1.5 mV.
*
* Circuit (one side; side n is the mirror):
*   Bit i is 2^i unit capacitors Cu from a bottom-plate node b_i to the middle node m. Each cycle b_i moves
*   between vtrimn and vtrimp: bit = 1: vtrimn in ph1, vtrimp in ph2 (step +Vr); bit = 0: the other way (step
*   -Vr). A seventh cell of one unit is held at 0 and makes the sum offset binary with code 32 = 0:
*       sum of steps = Vr Cu (sum_i 2^i s_i - 1),  s_i = +/-1   ->  2 Vr Cu (code - 32).
*   m is reset to vcmi in ph1 (ph1e) and floats in ph2; it reaches the summing node through the attenuating
*   capacitor Ca, whose far plate x is reset to vcmi in ph1 (ph1e) and switched to sump in ph2 (ph2e). The
*   charge that Ca delivers is a = Ca / (Ca + Cm) times the array's, Cm = all of m's other capacitance:
*       Qp = a x 2 Vr Cu x (code - 32).
*   Parasitics on m (and the cap corner, which moves Cu and Ca together) change a, so the size of the LSB,
*   but not the linearity: every bit is attenuated alike. Wire parasitics on a bridge node would, which is why
*   the array is not split.
* Bottom-plate switching. The code is static, so only two lines toggle with the phases, shared by every bit of
*   both sides: ta = vtrimn in ph1, vtrimp in ph2 (the "bit = 1" waveform of side p) and tb = vtrimp in ph1,
*   vtrimn in ph2. Each bottom plate is tied to one of them by a static transmission-gate pair chosen by its
*   bit: side p takes ta for d = 1 and tb for d = 0, side n the opposite (its bit = 1 steps -Vr); the offset
*   cell sits on tb (side p) and on ta (side n) with no switch. Each line therefore always carries 64 units
*   (side p's c units plus side n's 64 - c, c = code), so its load, its settling and the references' charge
*   draw do not depend on the code. Four phase-driven switches drive the two lines (late phases, as the top
*   plate is released on the early ones: bottom-plate sampling), and the 12 static pairs need only the code
*   and its complement: 72 MOS devices in the cell.
* Numbers (cap_mim_m3_1, C = 2 fF/um^2 x (W + 0.15)(L + 0.15)):
*   Vr = vtrimp - vtrimn = 0.45 V. Direct units would be q / (2 Vr) = 1.39 fF: too small to match and draw.
*   Cu: W = L = 2 um -> 9.245 fF. Array 64 Cu = 591.7 fF per side.
*   Cm = 591.7 + 15 (cw_m estimate) + 2 (reset switch junction) = 609 fF.
*   For 1.25 fC a = 1.25 fC / (2 x 0.45 V x 9.245 fF) = 0.1502 (Ca = 107.5 fF) gave 1.18 to 1.24 mV over the
*   corners and 31 steps reached only 36.7 mV at ff_cold. Ca = 123.2 fF (W = L = 7.70 um) gives a = 0.1683,
*   1.12 times that step: about 1.32 mV at ff_cold (41 mV in 31 steps) and 1.39 mV at ss_hot.
*   Capacitance on the summing node in ph2 (bottom plates on the references, m floating):
*       Ca Cm / (Ca + Cm) = 102.6 fF, + x node 3 fF (estimate) + switch junctions ~1.5 fF + route 3 fF (estimate)
*       = 110 fF = 4.1% of C7 (limit 10%, 270 fF). The bench measures it (cload_ff).
*   Mismatch, unit: sigma(Cu)/Cu = 0.47% / sqrt(2.15 x 2.15 um^2) = 0.219%. The worst step is 31 -> 32, where
*   every bit changes: step = a 2 Vr (C5 - C4 - C3 - C2 - C1 - C0), variance (32 + 31) sigma_u^2, so
*       sigma(DNL) = sqrt(63) x 0.219% = 0.017 LSB per side, sqrt(126)/2 x 0.219% = 0.012 LSB differential
*   (limit 0.1 LSB). Ca's own mismatch (0.47% / sqrt(53.7) = 0.064%) and the two sides' a differ only in gain.
*   The bench's DNL figure under 20 mismatch seeds checks it.
*   Load of a shared line (upper bound, all 64 units as if to ground): 591.7 fF + static-pair junctions about
*       55 fF + its own switches' junctions about 20 fF + route 20 fF (estimate) = 690 fF; the dac_switches
*       bench takes 700 fF.
* Switches (Ron x C <= 1 ns at every corner, benches/dac_switches.sp): lvt transmission gates to vtrimp (0.9 V),
*   NMOS to vtrimn (0.45 V) and to vcmi (0.5 V); static pairs lvt transmission gates (they pass both levels).
* Reference load: each phase edge every unit's bottom plate swings Vr, so the references dip (about 0.33 pC per
*   edge from vtrimp into 2 pF, 6.5 uA from vtrimp to vtrimn on average at tt; the lines' junctions and route
*   add about 20% to the units' own 0.27 pC) and must recover before ph2e and ph1e fall: the charge is taken
*   from their end-of-phase values. With 3 kohm and 2 pF (6 ns) they settle (Vr = 449 mV at the end of ph2,
*   LSB right); with 10 kohm (20 ns) Vr reads 400 mV there, the LSB falls 4% on average and 11% near mid-scale (DNL
*   -0.08): m floats in ph2 and moves with the code, so the draw is largest at mid-scale (quadratic in the code).
*   So the bias block's vtrimp and vtrimn need output resistance x decoupling <= about 6 ns.
* Measured (benches/trimdac.sp, schematic, tt): LSB 1.2465 fC per side (1.245 mV at the output), code 0
*   -39.90 fC, 31 -1.244, 32 -0.0004, 33 +1.245, 63 +38.63 fC; DNL at 31 -> 32 -0.002 LSB, sigma 0.013 LSB over
*   20 mismatch seeds; 99 fF on the summing node. Over the corners the charge follows the MIM corner (LSB 1.065
*   fC at ff_cold, 1.444 fC at ss, -15% / +16%, as C4 moves -12% / +13%) while the output step stays 1.21 to
*   1.28 mV (the fixed wiring estimates on m do not scale); Ron x C at most 0.62 ns (ss_cold, benches/
*   dac_switches.sp).

.subckt trimdac d5 d4 d3 d2 d1 d0 ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb sump sumn vcmi vtrimp vtrimn vdd vss

* ---- shared bottom-plate lines, driven on the late phases (ph1/ph2 with their complements from the bus) ----
* ta: vtrimn in ph1, vtrimp in ph2; tb: vtrimp in ph1, vtrimn in ph2. Each line carries 64 units (about 700 fF
* with junctions and route). To vtrimp: lvt n 8/0.35 + lvt p 16/0.35, twice bit 5's former gate for 2.4x its
* load: about 0.9 kohm at ss_cold, 0.6 ns. The lvt nfet is at L = 0.35, not 0.15: at 0.15 its threshold is
* higher (reverse short-channel effect) and it conducts less. To vtrimn: nfet_01v8 3/0.15 (about 0.75 kohm
* at ss_hot, 0.5 ns)
XMAn ta ph1 vtrimn vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMApn ta ph2 vtrimp vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMApp ta ph2b vtrimp vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMBn tb ph2 vtrimn vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMBpn tb ph1 vtrimp vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBpp tb ph1b vtrimp vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
* estimate: each shared line runs along both arrays to the bottom-plate pairs (met2, about 200 um)
cw_ta ta vss 20f
* estimate: each shared line runs along both arrays to the bottom-plate pairs (met2, about 200 um)
cw_tb tb vss 20f

* ---- code complements: static, so minimum inverters (the code settles in well under 1 ns after a change) ----
XID5 d5 db5 vdd vss trimdac_inv
XID4 d4 db4 vdd vss trimdac_inv
XID3 d3 db3 vdd vss trimdac_inv
XID2 d2 db2 vdd vss trimdac_inv
XID1 d1 db1 vdd vss trimdac_inv
XID0 d0 db0 vdd vss trimdac_inv

* ---- static bottom-plate pairs: lvt transmission gates, one to each shared line, chosen by the bit ----
* side p: b to ta when d = 1, to tb when d = 0; side n: b to tb when d = 1, to ta when d = 0. Sized with the
* bit's capacitance for Ron x C <= 0.7 ns at the slow corners at either level (0.45 or 0.9 V): bit 5 (296 fF)
* n 4/0.35 + p 8/0.35, bit 4 n 2 + p 4, bit 3 n 1 + p 2, bits 2..0 (<= 37 fF) n 0.5 + p 1
XSp5An bp5 d5 ta vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSp5Ap bp5 db5 ta vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSp5Bn bp5 db5 tb vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSp5Bp bp5 d5 tb vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSn5Bn bn5 d5 tb vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSn5Bp bn5 db5 tb vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSn5An bn5 db5 ta vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSn5Ap bn5 d5 ta vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSp4An bp4 d4 ta vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSp4Ap bp4 db4 ta vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSp4Bn bp4 db4 tb vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSp4Bp bp4 d4 tb vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSn4Bn bn4 d4 tb vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSn4Bp bn4 db4 tb vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSn4An bn4 db4 ta vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSn4Ap bn4 d4 ta vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSp3An bp3 d3 ta vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSp3Ap bp3 db3 ta vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSp3Bn bp3 db3 tb vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSp3Bp bp3 d3 tb vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSn3Bn bn3 d3 tb vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSn3Bp bn3 db3 tb vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSn3An bn3 db3 ta vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSn3Ap bn3 d3 ta vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSp2An bp2 d2 ta vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSp2Ap bp2 db2 ta vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSp2Bn bp2 db2 tb vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSp2Bp bp2 d2 tb vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSn2Bn bn2 d2 tb vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSn2Bp bn2 db2 tb vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSn2An bn2 db2 ta vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSn2Ap bn2 d2 ta vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSp1An bp1 d1 ta vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSp1Ap bp1 db1 ta vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSp1Bn bp1 db1 tb vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSp1Bp bp1 d1 tb vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSn1Bn bn1 d1 tb vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSn1Bp bn1 db1 tb vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSn1An bn1 db1 ta vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSn1Ap bn1 d1 ta vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSp0An bp0 d0 ta vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSp0Ap bp0 db0 ta vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSp0Bn bp0 db0 tb vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSp0Bp bp0 d0 tb vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSn0Bn bn0 d0 tb vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSn0Bp bn0 db0 tb vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSn0An bn0 db0 ta vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSn0Ap bn0 d0 ta vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- top-plate side: middle node m reset to vcmi on ph1e; attenuating capacitor Ca from m to x; x reset to
* vcmi on ph1e and switched to the summing node on ph2e (virtual-ground side: early phases, NMOS at 0.5 V) ----
* m: 716 fF, nfet 3/0.15 (0.75 kohm at ss_hot: 0.54 ns); x: about 110 fF, nfet 0.6/0.15 (4.9 kohm at
* ss_hot: 0.54 ns); x to sum: nfet 1/0.15, in the integrator's transfer path (2.5 kohm at ss_hot with 99 fF)
XMRp mp ph1e vcmi vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMXp xp ph1e vcmi vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMSp xp ph2e sump vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRn mn ph1e vcmi vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMXn xn ph1e vcmi vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMSn xn ph2e sumn vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- capacitors: cap_mim_m3_1, unit W = L = 2 um = 9.245 fF; top plate (c0) on m, bottom plate (c1) on the
* switched node; bit i is 2^i separate units (each unit draws its own mismatch, as drawn); offset cell one unit,
* its bottom plate on tb (side p) or ta (side n) directly ----
* Ca: W = L = 7.70 um = 123.2 fF, top plate on x (least parasitic on the summing node), bottom plate on m
XCAp xp mp sky130_fd_pr__cap_mim_m3_1 W=7.70 L=7.70
XCp5_1 mp bp5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp5_2 mp bp5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp5_3 mp bp5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp5_4 mp bp5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp5_5 mp bp5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp5_6 mp bp5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp5_7 mp bp5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp5_8 mp bp5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp5_9 mp bp5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp5_10 mp bp5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp5_11 mp bp5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp5_12 mp bp5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp5_13 mp bp5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp5_14 mp bp5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp5_15 mp bp5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp5_16 mp bp5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp5_17 mp bp5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp5_18 mp bp5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp5_19 mp bp5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp5_20 mp bp5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp5_21 mp bp5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp5_22 mp bp5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp5_23 mp bp5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp5_24 mp bp5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp5_25 mp bp5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp5_26 mp bp5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp5_27 mp bp5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp5_28 mp bp5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp5_29 mp bp5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp5_30 mp bp5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp5_31 mp bp5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp5_32 mp bp5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp4_1 mp bp4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp4_2 mp bp4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp4_3 mp bp4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp4_4 mp bp4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp4_5 mp bp4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp4_6 mp bp4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp4_7 mp bp4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp4_8 mp bp4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp4_9 mp bp4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp4_10 mp bp4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp4_11 mp bp4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp4_12 mp bp4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp4_13 mp bp4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp4_14 mp bp4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp4_15 mp bp4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp4_16 mp bp4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp3_1 mp bp3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp3_2 mp bp3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp3_3 mp bp3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp3_4 mp bp3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp3_5 mp bp3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp3_6 mp bp3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp3_7 mp bp3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp3_8 mp bp3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp2_1 mp bp2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp2_2 mp bp2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp2_3 mp bp2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp2_4 mp bp2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp1_1 mp bp1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp1_2 mp bp1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCp0_1 mp bp0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCpo_1 mp tb sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCAn xn mn sky130_fd_pr__cap_mim_m3_1 W=7.70 L=7.70
XCn5_1 mn bn5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn5_2 mn bn5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn5_3 mn bn5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn5_4 mn bn5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn5_5 mn bn5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn5_6 mn bn5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn5_7 mn bn5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn5_8 mn bn5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn5_9 mn bn5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn5_10 mn bn5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn5_11 mn bn5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn5_12 mn bn5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn5_13 mn bn5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn5_14 mn bn5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn5_15 mn bn5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn5_16 mn bn5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn5_17 mn bn5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn5_18 mn bn5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn5_19 mn bn5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn5_20 mn bn5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn5_21 mn bn5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn5_22 mn bn5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn5_23 mn bn5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn5_24 mn bn5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn5_25 mn bn5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn5_26 mn bn5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn5_27 mn bn5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn5_28 mn bn5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn5_29 mn bn5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn5_30 mn bn5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn5_31 mn bn5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn5_32 mn bn5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn4_1 mn bn4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn4_2 mn bn4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn4_3 mn bn4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn4_4 mn bn4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn4_5 mn bn4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn4_6 mn bn4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn4_7 mn bn4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn4_8 mn bn4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn4_9 mn bn4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn4_10 mn bn4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn4_11 mn bn4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn4_12 mn bn4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn4_13 mn bn4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn4_14 mn bn4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn4_15 mn bn4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn4_16 mn bn4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn3_1 mn bn3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn3_2 mn bn3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn3_3 mn bn3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn3_4 mn bn3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn3_5 mn bn3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn3_6 mn bn3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn3_7 mn bn3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn3_8 mn bn3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn2_1 mn bn2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn2_2 mn bn2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn2_3 mn bn2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn2_4 mn bn2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn1_1 mn bn1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn1_2 mn bn1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCn0_1 mn bn0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCno_1 mn ta sky130_fd_pr__cap_mim_m3_1 W=2 L=2

* ---- wiring estimates ----
* estimate: top-plate wiring across the 64-unit array plus Ca's bottom plate (met3) to substrate
cw_mp mp vss 15f
* estimate: x node, Ca's top plate strap and two switch drains
cw_xp xp vss 3f
* estimate: the route from the DAC to the integrator's summing node
cw_sp sump vss 3f
* estimate: top-plate wiring across the 64-unit array plus Ca's bottom plate (met3) to substrate
cw_mn mn vss 15f
* estimate: x node, Ca's top plate strap and two switch drains
cw_xn xn vss 3f
* estimate: the route from the DAC to the integrator's summing node
cw_sn sumn vss 3f
.ends trimdac

* inverter for a static code line: nfet 0.42/0.15, pfet 0.84/0.15 (drives at most 70 fF of pair gates, bit 5)
.subckt trimdac_inv a y vdd vss
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends trimdac_inv
