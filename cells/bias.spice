* bias: constant-gm reference, cascode bias voltages, CMFB reference and vcm divider of KORUND-LADDER
*
* Ports: en vcm vbp vbpc vbnc vbn vref vcmi vtrimp vtrimn vdd vss
*   en      logic enable (0 or vdd); low turns off the core, every branch, the reference buffers and every
*           OTA fed from here (vbp, vbpc, vref pulled to vdd; vbn, vbnc, gc, gt, gtp, pkd pulled to vss); the
*           vcm divider keeps running.  Supply current with en low: 0.005 uA at tt, 0.055 uA at ss_hot
*           (bias + one OTA, bench startup_en)
*   vcm     0.9 V from the ADC's reference (through about 100 ohm outside)
*   vbp     tail gate of the OTAs: pfet_01v8 diode, one tail finger at Iu
*   vbn     folding-sink gate: low-voltage cascode diode (two sink fingers under a cascode finger), Iu
*   vbnc    NMOS cascode gate: a cascode finger, diode-connected, standing on rx (Iu * rx = 0.26 V)
*   vbpc    PMOS cascode gate: a PMOS cascode finger, diode-connected, hanging from ry (Iu * ry = 0.26 V)
*           so the OTA's sinks and PMOS sources keep Vds = Iu * R, which follows their Vdsat over corners
*   vref    CMFB reference: the gate of the OTA's PMOS output sources in a 1/8 replica of one OTA half
*           (tail 2 fingers, input 3 fingers with its gate at vcmi, input cascode 3, sink 6 fingers, NMOS
*           and PMOS cascodes and the PMOS source 1 finger each, the source diode-connected through its
*           cascode).  At cmfb = vref the OTA's PMOS sources carry exactly sink minus half tail, and the
*           switched-capacitor CMFB, which holds cmfb - vref = v(out,cm) - vcm, lands the output common
*           mode on vcm at every corner (within 1.3 mV, bench ota_step).  0.46 to 0.69 V over corners.
*   vcmi    0.5 V = 5/9 vcm, buffered: super source follower (xc*) whose gate gc a loop amplifier (bias_amp)
*           sets so that a 1/6 replica of it (xc*r) sits on the divider tap tcmi; output conductance ~1 mS,
*           sinks up to 6 Ib, sources through a parallel follower; 3.3 pF on the node.  Offset against
*           5/9 vcm +1.5 to +3.6 mV over corners (systematic, bench bias_refs)
*   vtrimn  0.45 V = vcm/2, the same structure at 3 units, without the parallel follower (only sinks)
*   vtrimp  vcm, buffered: complementary super source follower (only sources) whose gate gtp is a replica
*           diode standing on vcm (one unit into vcm: vcm's source supplies 1 unit less)
*           Vr = vtrimp - vtrimn: 0.448 (tt) 0.447 (ss_hot) 0.439 (ss_cold) 0.450 V (ff_cold)
*
* Iu: the core sets gm of its 1x device (one finger of the OTA's input pair) to about 1.9/rq, so the
* input pair's gm tracks res_high_po (+-14% at the res corners).  Iu = 11.1 uA at tt, 10.0 at ss_hot,
* 6.9 at ss_cold, 12.1 at ff_cold.  Branch currents from vdd: core 2 Iu, vbp 1, vbn 1, vbnc 1, vbpc 1,
* replica 3 (tail 2 + PMOS source 1), start-up detector < 0.5 uA: 103 uA.  Reference buffers (unit u =
* pfet 2/1 on vbp, 2.3 uA at tt, 0.21 Iu): vcmi 6 u + parallel follower ~0.6 Iu, its replica 1.5 u, two
* loop amplifiers 2 u each, vtrimn 3 + 1 u, vtrimp 1 + 7 + 2 u.  Whole cell 179 uA idle, 0.334 mW
* loaded at tt (0.28 ss_hot, 0.22 ss_cold, 0.39 ff_cold; bench bias_refs).  vcm supplies 7.6 uA.
*
* Schematic figures (bench bias_refs: 12 x 1 pF virtual-ground plates +-50 mV and the trim DAC at code 31,
* 10 MHz), worst end-of-phase deviation from the unloaded value, tt / ss_hot / ss_cold / ff_cold:
*   vcmi 0.21 / 2.62 / 0.24 / 0.16 mV;  Vr 1.03 / 2.23 / 0.99 / 0.21 mV
*   vcmi within 2 mV 0.31 / 0.51 / 0.66 / 0.16 us after the supply ramp, 0.03 us after a 0.5 pC kick.
*
* Design notes (failures met):
*   - vcmi 22 kohm tap with 9.8 pF: filter start-up kick held vcmi 80 mV high for ~1 ms.  Buffered.
*   - First buffers (flipped voltage followers, X fed by 2 to 5 uA, X-to-output compensation caps): 40 ns
*     ringing, vtrim end-of-phase error 18 mV at tt (bias_refs, tt).  Cause: X slew-limited by the cap.
*     Fix: mirror feedback (a diode at X, N copies at the output): X is low-impedance, one dominant pole.
*   - vtrimp sat at 0.727 V: its pass device was a pfet_01v8 (|Vt| ~ 1 V) leaving X below the output;
*     fix: pfet_01v8_lvt.  Then node name gp clashed with the core's gp (vtrimp replica shorted the core).
*   - 4 pF on the buffer gates (to hold them against the followers' Cgs): the loop amplifiers (2 uA) took
*     > 3 us to charge them, vcmi not settled in 2 us.  1.5 pF and output mirrors of 2; gtp's cap to vcm.
*   - vtrimp mirror at L = 0.35 then 0.5: CLM left vtrimp 10 to 15 mV high; at W = 24, L = 1 the 0.7 pF
*     at px made it ring (Vr error 11 mV at ss_hot).  W = 16, L = 1 is the compromise.
*   - vtrimp rang after a small kick, 8 to 16 % the other way (13.5 % at tt, 16.4 % at ff_cold, bench
*     stability).  Cause: with xp2 = 4 x xp3 the local loop crossed over near the pole at px (0.7 pF of mirror
*     gates on 1/gm of xp3).  A 2 pF feedforward cap from vtrimp to px damped it, but px then held each DAC
*     dip and vtrimp overshot by 12 mV at the end of every phase.  Fix: xp2 = 2 x xp3 at the same current
*     densities (xp1 and xp3 wider for 2.33 units), which halves the crossover against that pole: 3.8 to
*     7.2 % after a kick, Vr within 1.0 mV of vcm/2 at the phase ends (tt).
*
.subckt bias en vcm vbp vbpc vbnc vbn vref vcmi vtrimp vtrimn vdd vss
* ---- enable: en high runs; enb drives the NMOS pull-downs and the detector's pull-up
xie_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xie_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ---- constant-gm core, K = 4 (PMOS lvt, each device a finger of the OTA input pair)
* xq1: 1x diode; xq2: 4x with rq in its source, body on its own source so K is geometry only
xq1 gp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xq2 gn gp sr  sr  sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 mult=4 m=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* rq (about 10.1 kohm) sets Iu: gm(xq1) ~ 1.9/rq
xrq vdd sr vss sky130_fd_pr__res_high_po w=1.41 l=43
* NMOS 1:1 mirror of the core, long for output resistance (gn is the master NMOS gate)
xq3 gp gn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xq4 gn gn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* core loop filter: keeps the core's positive-feedback loop quiet when the OTAs kick vbp
xcq gn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* ---- start-up: x high while the core is off, xsi then pulls gp down; once gn rises xsa holds x low
* xsb: weak pull-up (< 0.5 uA), off when en is low
xsb x enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* xsa: detector on gn, sinks several uA once the core runs, so x falls near vss
xsa x gn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* xsi: injector, off (x ~ 0) once started
xsi gp x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- vbp: diode of one tail finger, fed from the core through gn
xbpn vbp gn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xbp  vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- vbn: sink finger under a cascode finger (low-voltage cascode diode), fed by one vbp finger
xbnp vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbnc vbn vbnc bns vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbn  bns vbn vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=2 mult=2 m=2 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
* ---- vbnc: a cascode finger, diode-connected at its OTA density, standing on rx: the OTA's sinks then
* keep Vds = Iu*rx (0.25 V at tt; 0.27 V at ss_hot where Vdsat is 0.16 V, 0.18 V at ss_cold where it
* is 0.09 V), and the diode sees the cascode's body effect
xbncp vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbncd vbnc vbnc bnx vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrx bnx vss vss sky130_fd_pr__res_high_po w=1.41 l=105
* ---- vbpc: a PMOS cascode finger, diode-connected, hanging from ry: the OTA's PMOS sources keep
* Vsd = Iu*ry (about 0.25 V), leaving >= 0.28 V on the PMOS cascodes at an output of 1.15 V, vdd 1.71 V
xbpcn vbpc gn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xbpcd vbpc vbpc bpx vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xry vdd bpx vss sky130_fd_pr__res_high_po w=1.41 l=105
* ---- vref: 1/8 replica of one OTA half (see the header); input at vcmi like the OTA's summing nodes
xrt rt  vbp  vdd vdd sky130_fd_pr__pfet_01v8     w=4 l=0.5 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xri ri  vcmi rt  rt  sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 mult=3 m=3 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrk rf  vss  ri  rt  sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 mult=3 m=3 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrn rf  vbn  vss vss sky130_fd_pr__nfet_01v8     w=3.75 l=2 mult=6 m=6 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xrc vref vbnc rf vss sky130_fd_pr__nfet_01v8     w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrpc vref vbpc rp vdd sky130_fd_pr__pfet_01v8    w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrp rp  vref vdd vdd sky130_fd_pr__pfet_01v8     w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* ---- enable pulls (en low): every OTA gate to its off rail, the core to zero current
xo1 gp   en  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo2 gn   enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo3 x    enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo4 vbp  en  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo5 vbpc en  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo6 vref en  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo7 vbn  enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo8 vbnc enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- decoupling of the shared gates (three OTAs hang on each), to their own devices' source rail
xdbp  vbp  vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xdbpc vbpc vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xdref vref vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xdbn  vbn  vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xdbnc vbnc vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* ---- vcm divider: 18 equal res_high_po units (about 5 kohm each, 10 uA in all); ratios are unit counts
* vcm -> tcmi: 8 units; tcmi -> ttn: 1 unit; ttn -> vss: 9 units.  The taps feed only the gates of the two
* reference loops (tcmi = 5/9 vcm, ttn = 1/2 vcm); their small caps (Thevenin 22 kohm x 0.5 pF = 11 ns)
* keep the loops' input kicks off the taps without slowing the start-up.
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
* ---- vcmi buffer: source follower with mirror feedback (super source follower), and a parallel follower
* xc1 follows gc (vcmi = gc - Vgs); its drain current, taken from the fixed Ib (xcb, 6 u) at cx, leaves the
* rest to the diode xc3, and xc2 (6 x xc3) sinks 6 times that from vcmi: a rise of vcmi turns xc1 down,
* xc3 up and xc2 sinks (up to 6 Ib); a dip is sourced by xc1 (up to Ib) and xcs (same gate and source,
* drain on vdd, exponential in the dip).  Output conductance (N + 1) gm1 + gms ~ 1 mS at tt; cx is a
* low-impedance node (1/gm3 against ~0.1 pF), so the output pole (3.3 pF + the plates on it) dominates.
* Quiescent: I1 = 6 Ib / 7.5, Is = I1 / 2.  All followers lvt, L = 0.5 (Cgs small against gc's 1.5 pF).
xcb  cx  vbp vdd  vdd sky130_fd_pr__pfet_01v8     w=2 l=1 mult=6 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc1  cx  gc  vcmi vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xcs  vdd gc  vcmi vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc3  cx  cx  vss  vss sky130_fd_pr__nfet_01v8     w=4.8 l=0.5 ad=1.392 as=1.392 pd=10.18 ps=10.18
xc2  vcmi cx vss  vss sky130_fd_pr__nfet_01v8     w=4.8 l=0.5 mult=6 m=6 ad=1.392 as=1.392 pd=10.18 ps=10.18
* replica at 1/4 (one current unit): its output rcmi is what the loop amplifier holds at tcmi
xcbr cxr  vbp vdd  vdd sky130_fd_pr__pfet_01v8     w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc1r cxr  gc  rcmi vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcsr vdd  gc  rcmi vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc3r cxr  cxr vss  vss sky130_fd_pr__nfet_01v8     w=0.8 l=0.5 ad=0.232 as=0.232 pd=2.18 ps=2.18
xc2r rcmi cxr vss  vss sky130_fd_pr__nfet_01v8     w=0.8 l=0.5 mult=6 m=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
* the replica output's load: keeps its own small loop as damped as the main one (0.5 pF)
xcrl rcmi vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
* loop amplifier: holds the replica's output at the tap, so vcmi = 5/9 vcm + mismatch
xac tcmi rcmi gc vbp en enb vdd vss bias_amp
* gate line: dominant pole of the loop; holds gc against the followers' Cgs (~0.1 pF, 6%)
xdgc gc vss sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
* vcmi decoupling 3.3 pF: the plates (8 pF in ph1) add to it; more would only slow the recovery
xdcmi vcmi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=27 m=2 mf=2
* ---- vtrimn buffer: the same super source follower without the parallel follower (it only sinks: the trim
* DAC's plates bring charge from vtrimp, 0.27 pC an edge, 5 uA on average); Ib 3 units, sinks up to 4 Ib;
* replica 1/3 (xn*r) held at the tap ttn by its loop amplifier
xnb  nx  vbp vdd  vdd sky130_fd_pr__pfet_01v8     w=2 l=1 mult=3 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1  nx  gt  vtrimn vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xn3  nx  nx  vss vss sky130_fd_pr__nfet_01v8     w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn2  vtrimn nx vss vss sky130_fd_pr__nfet_01v8   w=3 l=0.5 mult=4 m=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnbr nxr vbp vdd  vdd sky130_fd_pr__pfet_01v8     w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1r nxr gt  rtn  vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn3r nxr nxr vss vss sky130_fd_pr__nfet_01v8     w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2r rtn nxr vss vss sky130_fd_pr__nfet_01v8     w=1 l=0.5 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* replica output load (0.2 pF)
xnrl rtn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* loop amplifier: vtrimn = vcm/2 + mismatch
xan ttn rtn gt vbp en enb vdd vss bias_amp
* gate line: dominant pole, holds gt against xn1's Cgs
xdgt gt vss sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
* vtrimn decoupling 1.86 pF: the DAC's 0.27 pC edge lifts it ~0.1 V, sunk at up to 4 Ib
xdtrn vtrimn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* ---- vtrimp buffer: the complementary super source follower (it only sources)
* xp1 follows gtp; its current runs through the PMOS diode xp3, and xp2 (2 x xp3) sources twice that into
* vtrimp against the fixed sink xpk (7 units, a mirror of one unit through xpkd): quiescent I1 = 2.33 units
* in 46.7/20 of the replica's width (same density).  Output conductance ~ 0.3 mS at tt; a dip is sourced
* exponentially (xp1 x 2).  xp3/xp2 lvt at L = 1 and 0.087 units/um: px 1.29 V at tt, 1.01 V at ss_cold
* (xp1 keeps 0.12 V, where its DIBL leaves vtrimp 11 mV low); shorter L gave CLM errors.  A mirror gain of 2,
* not 4, keeps the local loop's crossover at half the pole at px (the mirror's gates on 1/gm of xp3).
* 1 pF on vtrimp: the follower recovers the large dip exponentially; a small node keeps the tail short.
xpkb pkd vbp vdd vdd sky130_fd_pr__pfet_01v8     w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpkd pkd pkd vss vss sky130_fd_pr__nfet_01v8     w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpk  vtrimp pkd vss vss sky130_fd_pr__nfet_01v8  w=2 l=1 mult=7 m=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1  px  gtp vtrimp vss sky130_fd_pr__nfet_01v8_lvt w=46.7 l=2 ad=13.543 as=13.543 pd=93.98 ps=93.98
xp3  px  px  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=26.7 l=1 ad=7.743 as=7.743 pd=53.98 ps=53.98
xp2  vtrimp px vdd vdd sky130_fd_pr__pfet_01v8_lvt w=26.7 l=1 mult=2 m=2 ad=7.743 as=7.743 pd=53.98 ps=53.98
* replica diode on vcm: gtp = vcm + Vgs at the same density as xp1
* its current (one unit, the copy of pkd) through an lvt PMOS mirror, which keeps its saturation within the
* 0.15 V that gtp leaves below vdd at ss_cold
xprn pld pkd vss vss sky130_fd_pr__nfet_01v8     w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprd pld pld vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpbr gtp pld vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpr  gtp gtp vcm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* gtp to vcm: holds the replica's Vgs against xp1's Cgs kicks, and needs charging only to Vgs at start-up
xdgp gtp vcm sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
* vtrimp decoupling 1.0 pF
xdtrp vtrimp vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
* ---- en low: buffers off
xo9  gc  enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo10 gt  enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo11 gtp enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo12 pkd enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* estimate: routing of the core's gates
cw_gp gp vss 5f
* estimate
cw_gn gn vss 5f
.ends bias

* bias_amp: loop amplifier of a reference buffer; symmetrical OTA, out = A (inp - inn), one high-impedance node
* (out, the gate line of the buffer and its replica, whose 1.5 pF makes the dominant pole).  PMOS lvt pair
* (inputs at 0.45 to 0.5 V, tail 1 u); output mirrors 1:2, so out swings +-1 u (charges 1.5 pF by 1.1 V in
* ~0.7 us at start-up); 2 u from vdd.  en low: the tail is off (vbp at vdd), xoff lifts pd
.subckt bias_amp inp inn out vbp en enb vdd vss
xt  t   vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa  da  inp t   t   sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xb  db  inn t   t   sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xla da  da  vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlb db  db  vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn out da  vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb pd  db  vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd pd  pd  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup out pd  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff pd en  vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends bias_amp
