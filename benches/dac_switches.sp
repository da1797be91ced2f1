* dac_switches bench: on-resistance of each trim-DAC switch at its levels, and Ron C against 1 ns

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

Vdd vdd 0 {vdd}
Vss vss 0 0
* levels, and 1 mV above them for the drains
Vp9 l9 0 0.9
Vp675 l675 0 0.675
Vp45 l45 0 0.45
Vp5 l5 0 0.5
Vq9 q9 0 0.901
Vq675 q675 0 0.676
Vq45 q45 0 0.451
Vq5 q5 0 0.501

* Each switch is the trimdac device, fully on, with its drain 1 mV above its source through an ammeter.
* shared line to vtrimp, lvt n 8/0.35 + lvt p 16/0.35 (700 fF)
Va1 q9 d1 0
XN1 d1 vdd l9 vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP1 d1 vss l9 vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
* shared line to vtrimn, nfet 3/0.15 (700 fF)
Va2 q45 d2 0
XN2 d2 vdd l45 vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* static pair of bit 5, lvt n 4/0.35 + lvt p 8/0.35 (296 fF), at 0.45, 0.675 and 0.9 V
Va5_45 q45 e5_45 0
XN5_45 e5_45 vdd l45 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP5_45 e5_45 vss l45 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
Va5_675 q675 e5_675 0
XN5_675 e5_675 vdd l675 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP5_675 e5_675 vss l675 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
Va5_9 q9 e5_9 0
XN5_9 e5_9 vdd l9 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP5_9 e5_9 vss l9 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* static pair of bit 4, lvt n 2/0.35 + lvt p 4/0.35 (148 fF), at 0.45, 0.675 and 0.9 V
Va4_45 q45 e4_45 0
XN4_45 e4_45 vdd l45 vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP4_45 e4_45 vss l45 vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Va4_675 q675 e4_675 0
XN4_675 e4_675 vdd l675 vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP4_675 e4_675 vss l675 vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Va4_9 q9 e4_9 0
XN4_9 e4_9 vdd l9 vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP4_9 e4_9 vss l9 vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* static pair of bit 3, lvt n 1/0.35 + lvt p 2/0.35 (74 fF), at 0.45, 0.675 and 0.9 V
Va3_45 q45 e3_45 0
XN3_45 e3_45 vdd l45 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3_45 e3_45 vss l45 vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Va3_675 q675 e3_675 0
XN3_675 e3_675 vdd l675 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3_675 e3_675 vss l675 vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Va3_9 q9 e3_9 0
XN3_9 e3_9 vdd l9 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3_9 e3_9 vss l9 vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* static pair of bits 2..0, lvt n 0.5/0.35 + lvt p 1/0.35 (37 fF), at 0.45, 0.675 and 0.9 V
Va2_45 q45 e2_45 0
XN2_45 e2_45 vdd l45 vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP2_45 e2_45 vss l45 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Va2_675 q675 e2_675 0
XN2_675 e2_675 vdd l675 vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP2_675 e2_675 vss l675 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Va2_9 q9 e2_9 0
XN2_9 e2_9 vdd l9 vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP2_9 e2_9 vss l9 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* m reset to vcmi, n 3/0.15 (742 fF)
Va7 q5 d7 0
XN7 d7 vdd l5 vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* x reset to vcmi, n 0.6/0.15 (136 fF, the whole of Ca while m is held)
Va8 q5 d8 0
XN8 d8 vdd l5 vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* x to the summing node, n 1/0.15 (117 fF)
Va9 q5 d9 0
XN9 d9 vdd l5 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58


.control
set num_threads=1
op
* Ron = 1 mV / I
let ron_linep_kohm = 1e-6/i(va1)
let ron_linen_kohm = 1e-6/i(va2)
* a static pair passes every level from 0.45 to 0.9 V, so its largest Ron counts
let g5 = vector(3)
let g5[0] = i(va5_45)
let g5[1] = i(va5_675)
let g5[2] = i(va5_9)
let ron_pair5_kohm = 1e-6/vecmin(g5)
let g4 = vector(3)
let g4[0] = i(va4_45)
let g4[1] = i(va4_675)
let g4[2] = i(va4_9)
let ron_pair4_kohm = 1e-6/vecmin(g4)
let g3 = vector(3)
let g3[0] = i(va3_45)
let g3[1] = i(va3_675)
let g3[2] = i(va3_9)
let ron_pair3_kohm = 1e-6/vecmin(g3)
let g2 = vector(3)
let g2[0] = i(va2_45)
let g2[1] = i(va2_675)
let g2[2] = i(va2_9)
let ron_pair2_kohm = 1e-6/vecmin(g2)
let ron_m_kohm = 1e-6/i(va7)
let ron_x_kohm = 1e-6/i(va8)
let ron_s_kohm = 1e-6/i(va9)
* Ron C with the capacitance that each switch charges, an upper bound as the units see the rest of m in series
let rc_line_ns = 0.700*ron_linep_kohm
if ron_linen_kohm > ron_linep_kohm
  let rc_line_ns = 0.700*ron_linen_kohm
end
let rp = vector(4)
let rp[0] = ron_pair5_kohm*0.296
let rp[1] = ron_pair4_kohm*0.148
let rp[2] = ron_pair3_kohm*0.074
let rp[3] = ron_pair2_kohm*0.037
let rc_pair_ns = vecmax(rp)
let rt = vector(3)
let rt[0] = ron_m_kohm*0.742
let rt[1] = ron_x_kohm*0.136
let rt[2] = ron_s_kohm*0.117
let rc_top_ns = vecmax(rt)
let rall = vector(3)
let rall[0] = rc_line_ns
let rall[1] = rc_pair_ns
let rall[2] = rc_top_ns
let dac_rc_max_ns = vecmax(rall)
print ron_linep_kohm ron_linen_kohm ron_pair5_kohm ron_pair4_kohm ron_pair3_kohm ron_pair2_kohm
print ron_m_kohm ron_x_kohm ron_s_kohm rc_line_ns rc_pair_ns rc_top_ns dac_rc_max_ns
.endc

.end
