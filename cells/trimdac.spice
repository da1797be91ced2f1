* trimdac: 6-bit capacitive offset-trim DAC into the first integrator's summing nodes

.subckt trimdac d5 d4 d3 d2 d1 d0 ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb sump sumn vcmi vtrimp vtrimn vdd vss

* shared bottom-plate lines ta and tb, on the late phases
* ta is vtrimn in ph1 and vtrimp in ph2, tb the opposite. Each line always carries 64 units (side p's code and
* side n's 64 - code, about 700 fF with junctions and route), so its load, settling and reference draw do not
* depend on the code. Each edge swings every bottom plate by Vr (about 0.33 pC from vtrimp), and the references
* must recover within about 6 ns, before ph1e and ph2e fall. At 20 ns the LSB fell 4 %, and 11 % near mid-scale,
* where the draw of the floating m is largest.
* to vtrimp, lvt n 8/0.35 and p 16/0.35, about 0.9 kohm at ss_cold (0.6 ns)
* The lvt NMOS is at L = 0.35 because at 0.15 its threshold is higher (reverse short-channel effect).
* to vtrimn, nfet 3/0.15, about 0.75 kohm at ss_hot (0.5 ns)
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

* code complements, minimum inverters as the code is static
XID5 d5 db5 vdd vss trimdac_inv
XID4 d4 db4 vdd vss trimdac_inv
XID3 d3 db3 vdd vss trimdac_inv
XID2 d2 db2 vdd vss trimdac_inv
XID1 d1 db1 vdd vss trimdac_inv
XID0 d0 db0 vdd vss trimdac_inv

* static bottom-plate pairs, lvt transmission gates chosen by the bit
* Side p takes ta for d = 1 and tb for d = 0, side n the opposite. Widths scale with the bit's capacitance for
* Ron C under 0.7 ns at the slow corners, at 0.45 V and at 0.9 V.
* bit 5, 296 fF, n 4/0.35 and p 8/0.35
XSp5An bp5 d5 ta vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSp5Ap bp5 db5 ta vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSp5Bn bp5 db5 tb vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSp5Bp bp5 d5 tb vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSn5Bn bn5 d5 tb vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSn5Bp bn5 db5 tb vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSn5An bn5 db5 ta vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSn5Ap bn5 d5 ta vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* bit 4, n 2 and p 4
XSp4An bp4 d4 ta vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSp4Ap bp4 db4 ta vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSp4Bn bp4 db4 tb vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSp4Bp bp4 d4 tb vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSn4Bn bn4 d4 tb vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSn4Bp bn4 db4 tb vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSn4An bn4 db4 ta vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSn4Ap bn4 d4 ta vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bit 3, n 1 and p 2
XSp3An bp3 d3 ta vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSp3Ap bp3 db3 ta vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSp3Bn bp3 db3 tb vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSp3Bp bp3 d3 tb vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSn3Bn bn3 d3 tb vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSn3Bp bn3 db3 tb vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSn3An bn3 db3 ta vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSn3Ap bn3 d3 ta vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bits 2 to 0, 37 fF or less, n 0.5 and p 1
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

* top-plate side, NMOS on the early phases
* m floats in ph2 and reaches the summing node through Ca, whose far plate x is reset with m on ph1e and switched
* to sump on ph2e.
* m reset, 3/0.15 for 742 fF (0.56 ns at ss_hot)
XMRp mp ph1e vcmi vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* x reset, 0.6/0.15 for the whole of Ca and 3 fF, 136 fF (0.67 ns at ss_hot)
XMXp xp ph1e vcmi vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* x to sump, 1/0.15 in the integrator's transfer path (2.5 kohm at ss_hot with 117 fF)
* In ph2 the DAC puts about 117 fF on the summing node, 4.3 % of C7 (an estimate).
XMSp xp ph2e sump vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* side n, the same
XMRn mn ph1e vcmi vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMXn xn ph1e vcmi vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMSn xn ph2e sumn vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* capacitors, units of 2 x 2 um (9.245 fF) with their top plates on m
* Bit i is 2^i separate units, each with its own mismatch as drawn (0.219 % sigma, for a DNL sigma of 0.012 LSB at
* the 31 to 32 step). A seventh cell of one unit, on tb (side p) or ta (side n), makes the code offset binary. The
* charge into sump each cycle is then (code - 32) LSB, so each code step up moves outp - outn down by one LSB.
* Ca = 132.9 fF, top plate on x, the least parasitic on the summing node
* Direct units would be 1.39 fF, too small to match and draw, so Ca passes a = Ca / (Ca + Cm) = 0.179 of the array's
* charge (Cm = 609 fF). Parasitics on m change a and so the LSB, but every bit alike, which is why the array is not
* split. Ca sets the LSB above 1.25 mV, so that 31 steps reach 40 mV at ff_cold, the weakest corner, while the
* largest step stays under 1.5 mV. 107.5 fF reached only 36.7 mV there, and 123.2 fF 38.4 mV once integ1 was
* drawn and extracted.
XCAp xp mp sky130_fd_pr__cap_mim_m3_1 W=8.00 L=8.00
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
XCAn xn mn sky130_fd_pr__cap_mim_m3_1 W=8.00 L=8.00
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

* wiring estimates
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

* trimdac_inv: inverter for a static code line, at most 70 fF of pair gates (bit 5)
.subckt trimdac_inv a y vdd vss
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends trimdac_inv
