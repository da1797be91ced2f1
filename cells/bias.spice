* bias: constant-gm reference, cascode bias lines, CMFB reference and buffered vcmi and vtrim
.subckt bias en vcm vbp vbpc vbnc vbn vref vcmi vtrimp vtrimn vdd vss
* enable inverter
xie_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xie_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* constant-gm core, K = 4
* Each device is a finger of the OTA's input pair, so the pair's gm tracks res_high_po (+-14 % at its corners).
* The 4x device has its body on its own source, so that K is set by geometry alone.
xq1 gp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xq2 gn gp sr  sr  sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 mult=4 m=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* rq of about 10.1 kohm sets Iu, with gm of xq1 about 1.9/rq
xrq vdd sr vss sky130_fd_pr__res_high_po w=1.41 l=43
* NMOS 1:1 mirror on gn, the master NMOS gate, long for output resistance
xq3 gp gn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xq4 gn gn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* keeps the core's positive-feedback loop quiet when the OTAs kick vbp
xcq gn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* start-up
* x is high while the core is off, so xsi pulls gp down. Once gn rises, xsa holds x low.
* weak pull-up under 0.5 uA, off while en is low
xsb x enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* detector on gn, sinks several uA once the core runs
xsa x gn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* injector, off once started
xsi gp x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vbp, one tail finger as a diode
xbpn vbp gn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xbp  vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vbn, low-voltage cascode diode
xbnp vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbnc vbn vbnc bns vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbn  bns vbn vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=2 mult=2 m=2 ad=1.0875 as=1.0875 pd=8.08 ps=8.08

* vbnc, a cascode finger standing on rx
* The OTA's sinks then keep Vds = Iu rx, which follows their Vdsat over corners (0.25 V at tt, 0.27 V against
* 0.16 V at ss_hot, 0.18 V against 0.09 V at ss_cold), and the diode sees the cascode's body effect.
xbncp vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbncd vbnc vbnc bnx vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrx bnx vss vss sky130_fd_pr__res_high_po w=1.41 l=105

* vbpc, a PMOS cascode finger hanging from ry
* The OTA's PMOS sources keep Vsd = Iu ry, about 0.25 V, which leaves 0.28 V or more on the PMOS cascodes at an
* output of 1.15 V and vdd 1.71 V.
xbpcn vbpc gn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xbpcd vbpc vbpc bpx vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xry vdd bpx vss sky130_fd_pr__res_high_po w=1.41 l=105

* vref, a 1/8 replica of one OTA half
* At cmfb = vref the OTA's PMOS sources carry exactly sink minus half tail. The CMFB holds cmfb - vref at
* v(out,cm) - vcm, so it lands every OTA's output common mode on vcm at every corner.
xrt rt  vbp  vdd vdd sky130_fd_pr__pfet_01v8     w=4 l=0.5 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xri ri  vcmi rt  rt  sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 mult=3 m=3 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrk rf  vss  ri  rt  sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 mult=3 m=3 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrn rf  vbn  vss vss sky130_fd_pr__nfet_01v8     w=3.75 l=2 mult=6 m=6 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xrc vref vbnc rf vss sky130_fd_pr__nfet_01v8     w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrpc vref vbpc rp vdd sky130_fd_pr__pfet_01v8    w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrp rp  vref vdd vdd sky130_fd_pr__pfet_01v8     w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* off state
* With en low every OTA gate goes to its off rail and the core to zero current. The vcm divider keeps running.
xo1 gp   en  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo2 gn   enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo3 x    enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo4 vbp  en  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo5 vbpc en  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo6 vref en  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo7 vbn  enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo8 vbnc enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* decoupling to each line's source rail
xdbp  vbp  vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xdbpc vbpc vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xdref vref vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xdbn  vbn  vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xdbnc vbnc vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* vcm divider, 18 equal units of about 5 kohm
* The taps feed only the two reference loops' gates. Their 0.5 pF (11 ns with the 22 kohm source) keeps the loops'
* input kicks off the taps without slowing the start-up.
xd1  vcm d1 vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xd2  d1  d2 vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xd3  d2  d3 vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xd4  d3  d4 vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xd5  d4  d5 vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xd6  d5  d6 vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xd7  d6  d7 vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xd8  d7  tcmi vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xd9  tcmi ttn vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xd10 ttn d10 vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xd11 d10 d11 vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xd12 d11 d12 vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xd13 d12 d13 vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xd14 d13 d14 vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xd15 d14 d15 vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xd16 d15 d16 vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xd17 d16 d17 vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xd18 d17 vss vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xdtc tcmi vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xdtt ttn  vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* vcmi buffer, a super source follower
* An unbuffered tap (22 kohm, 9.8 pF) stayed 80 mV high for about 1 ms after the filter's start-up kick.
* xc1 follows gc, and the diode xc3 takes what xc1 leaves of the fixed Ib, so xc2 sinks a rise of vcmi. The mirror
* feedback keeps cx at 1/gm3 against about 0.1 pF, so the output pole dominates. Flipped voltage followers with a
* compensation cap on their inner node slewed and rang at 40 ns instead.
* Ib, 6 units of pfet 2/1 on vbp (0.21 Iu each)
xcb  cx  vbp vdd  vdd sky130_fd_pr__pfet_01v8     w=2 l=1 mult=6 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
* followers lvt at L = 0.5, so that their Cgs is small against gc's 1.5 pF
* parallel follower xcs, drain on vdd, sources a dip exponentially
xc1  cx  gc  vcmi vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xcs  vdd gc  vcmi vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
* xc2 = 6 x xc3 sinks up to 6 Ib, output conductance about 1 mS at tt
xc3  cx  cx  vss  vss sky130_fd_pr__nfet_01v8     w=4.8 l=0.5 ad=1.392 as=1.392 pd=10.18 ps=10.18
xc2  vcmi cx vss  vss sky130_fd_pr__nfet_01v8     w=4.8 l=0.5 mult=6 m=6 ad=1.392 as=1.392 pd=10.18 ps=10.18
* replica at 1/6, whose output rcmi the loop amplifier holds at tcmi
xcbr cxr  vbp vdd  vdd sky130_fd_pr__pfet_01v8     w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc1r cxr  gc  rcmi vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcsr vdd  gc  rcmi vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc3r cxr  cxr vss  vss sky130_fd_pr__nfet_01v8     w=0.8 l=0.5 ad=0.232 as=0.232 pd=2.18 ps=2.18
xc2r rcmi cxr vss  vss sky130_fd_pr__nfet_01v8     w=0.8 l=0.5 mult=6 m=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
* keeps the replica's own loop as damped as the main one
xcrl rcmi vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
* loop amplifier, vcmi = 5/9 vcm plus mismatch
xac tcmi rcmi gc vbp en enb vdd vss bias_amp
* gc line, the dominant pole
* It holds gc against the followers' Cgs (about 0.1 pF). With 4 pF the 2 uA loop amplifier took over 3 us to
* charge it at start-up.
xdgc gc vss sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
* 3.3 pF on vcmi, where the plates add 8 pF in ph1. More would only slow the recovery.
xdcmi vcmi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=27 m=2 mf=2

* vtrimn buffer, the same follower without the parallel one
* It only sinks, because the DAC's plates bring charge from vtrimp (about 0.33 pC an edge, 6.5 uA on average).
* Ib is 3 units and xn2 sinks up to 4 Ib.
xnb  nx  vbp vdd  vdd sky130_fd_pr__pfet_01v8     w=2 l=1 mult=3 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1  nx  gt  vtrimn vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xn3  nx  nx  vss vss sky130_fd_pr__nfet_01v8     w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn2  vtrimn nx vss vss sky130_fd_pr__nfet_01v8   w=3 l=0.5 mult=4 m=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
* replica at 1/3, held at ttn by its loop amplifier
xnbr nxr vbp vdd  vdd sky130_fd_pr__pfet_01v8     w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1r nxr gt  rtn  vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn3r nxr nxr vss vss sky130_fd_pr__nfet_01v8     w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2r rtn nxr vss vss sky130_fd_pr__nfet_01v8     w=1 l=0.5 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* replica load
xnrl rtn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* loop amplifier, vtrimn = vcm/2 plus mismatch
xan ttn rtn gt vbp en enb vdd vss bias_amp
* gt line, the dominant pole, holds gt against xn1's Cgs
xdgt gt vss sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
* vtrimn decoupling, which takes each DAC edge's charge until xn2 sinks it at up to 4 Ib
xdtrn vtrimn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* vtrimp buffer, the complementary super source follower
* It only sources. xp2 sources twice xp1's current into vtrimp against the fixed sink xpk, and a dip is sourced
* exponentially. The output conductance is about 0.3 mS at tt.
* fixed sink, 7 units mirrored from one through xpkd
xpkb pkd vbp vdd vdd sky130_fd_pr__pfet_01v8     w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpkd pkd pkd vss vss sky130_fd_pr__nfet_01v8     w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpk  vtrimp pkd vss vss sky130_fd_pr__nfet_01v8  w=2 l=1 mult=7 m=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
* xp1 at the replica's density, 2.33 units in 46.7/20 of its width
xp1  px  gtp vtrimp vss sky130_fd_pr__nfet_01v8_lvt w=46.7 l=2 ad=13.543 as=13.543 pd=93.98 ps=93.98
* PMOS mirror, lvt at L = 1
* A pfet_01v8 here (|Vt| near 1 V) left no headroom and vtrimp sat at 0.727 V. At 0.087 units/um px sits at
* 1.29 V at tt and 1.01 V at ss_cold, where xp1 keeps 0.12 V and its DIBL leaves vtrimp 11 mV low. At L = 0.35
* and 0.5 CLM left vtrimp 10 to 15 mV high.
* A mirror gain of 4 rang 13 to 16 % after a kick. At 2 the local loop crosses over at half the pole that the
* mirror's gates make at px.
xp3  px  px  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=26.7 l=1 ad=7.743 as=7.743 pd=53.98 ps=53.98
xp2  vtrimp px vdd vdd sky130_fd_pr__pfet_01v8_lvt w=26.7 l=1 mult=2 m=2 ad=7.743 as=7.743 pd=53.98 ps=53.98

* replica diode on vcm, gtp = vcm + Vgs at xp1's density
* Its one unit comes through an lvt PMOS mirror, which stays saturated in the 0.15 V that gtp leaves below vdd at
* ss_cold, and flows into vcm, so vcm's source supplies one unit less.
xprn pld pkd vss vss sky130_fd_pr__nfet_01v8     w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprd pld pld vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpbr gtp pld vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpr  gtp gtp vcm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* holds the replica's Vgs against xp1's Cgs kicks and charges only to Vgs at start-up
xdgp gtp vcm sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
* 1 pF on vtrimp, small so that the exponential recovery of a large dip has a short tail
xdtrp vtrimp vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* buffers off with en low
xo9  gc  enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo10 gt  enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo11 gtp enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo12 pkd enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* estimate: routing of the core's gates
cw_gp gp vss 5f
* estimate
cw_gn gn vss 5f
.ends bias

* bias_amp: loop amplifier of a reference buffer, out = A (inp - inn)
.subckt bias_amp inp inn out vbp en enb vdd vss
xt  t   vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt pair for inputs at 0.45 to 0.5 V, tail of one unit
xa  da  inp t   t   sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xb  db  inn t   t   sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xla da  da  vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlb db  db  vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output mirrors 1:2, so out drives one unit into the 1.5 pF gate line (1.1 V in about 0.7 us at start-up)
xdn out da  vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb pd  db  vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd pd  pd  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup out pd  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* with en low the tail is off and xoff lifts pd
xoff pd en  vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends bias_amp
