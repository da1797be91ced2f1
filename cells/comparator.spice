* comparator: StrongARM latch with NMOS input pair and a NOR SR latch, KORUND-LADDER offset trim
*
* Function: reads the filter's differential output (inp - inn) once a clock period during the trim.
*   clk low  = reset: the four internal nodes of the StrongARM are precharged to vdd; the SR latch holds.
*   clk high = evaluate: outp = 1, outn = 0 when v(inp) > v(inn); the SR latch keeps the result until the
*              next evaluate, so the controller reads it one clock later.
* Input common mode: 0.65 to 1.15 V (vcm 0.9 V +/- 0.25 V). The pair is nfet_01v8_lvt so that at 0.65 V and
*   ss_cold (1.71 V, -40 C) it still has gate drive above the tail switch's drop.
* Offset from mismatch (the kit's matching constants, one device: A/sqrt(W L)):
*   pair, nfet_01v8_lvt 5.456 mV um, W L = 12 x 0.5 = 6 um^2: 2.23 mV each, 3.15 mV between the two;
*   latch nfet 4 x 0.3 and pfet 2 x 0.3 are referred to the input through the pair's integration gain and add
*   little. Bench (offset found by a ramp, 20 seeds, tt): sigma 3.26 mV, mean -0.25 mV (limit sigma 6 mV).
* Decision (1 mV beyond the offset, common mode 0.9 V): 1.4 ns tt, 1.7 ns ss_cold, 2.0 ns ss_hot; 3.7 ns at
*   0.65 V common mode, ss_cold (limit 5 ns).
* Kickback through a 1 kohm source: about 24 mV single-ended at the strobe's rising edge (mostly common mode:
*   the tail node falls under the pair's Cgs), 4 to 8 mV differential, gone within about 2 ns; the reset edge
*   kicks about 7 mV. The strobe must fall after ph1e (the late ph1 does), so that the reset kick is not sampled by
*   integrator 2.
* Noise (hand estimate, not simulated): 4kT gamma / gm of the pair over an integration time of about 1 ns gives
*   about 0.2 to 0.3 mV rms at the input, above 0.06 mV: the controller takes a majority of strobes.
* Power: dynamic only (no static path in either state): about 3 uW at one strobe per 100 ns, strobe input
*   charge included.

.subckt comparator inp inn clk outp outn vdd vss

* tail switch: nfet_01v8 1/0.5, deliberately weak: the tail node falls over about 1 ns instead of inside the
* strobe edge, which spreads the pair's Cgs charge and cuts the kick at a 1 kohm source from 75 mV (4/0.15
* tail) to 24 mV at 0.9 V common mode; it costs decision time (0.95 -> 1.7 ns at ss_cold, 2.0 -> 3.7 ns at
* 0.65 V common mode), well inside 5 ns
XMT tail clk vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair: lvt for headroom at 0.65 V common mode; W L = 6 um^2 each for sigma(vos) ~ 3 mV from the pair;
* separate instances so that the halves mismatch independently
XM1 xp inp tail vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2 xn inn tail vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* cross-coupled NMOS: regenerative gm; L = 0.3 for matching (its offset is divided by the pair's gain)
XM3 sap san xp vss sky130_fd_pr__nfet_01v8 W=4 L=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 san sap xn vss sky130_fd_pr__nfet_01v8 W=4 L=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled PMOS: restores the high side to vdd; L = 0.3 for matching
XM5 sap san vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 san sap vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge of the outputs and of the pair's drains (no memory of the last decision): 0.42/1 pfet, weak on
* purpose: it still charges about 40 fF to vdd in a few ns of the 50 ns reset, but slowly enough that the
* pair's source rising in reset kicks its gates by about 7 mV instead of 60 mV (1 kohm source), and its
* small gate overlap puts less of the strobe edge onto xp, xn
XM7 sap clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM8 san clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM9 xp clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM10 xn clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* inverters: give sap and san the same load whatever the latch holds (a NAND or NOR input loads its driver
* differently with its other input high or low, which biased the decision towards the last one by > 1 mV)
XI1 sap sapb vdd vss comparator_inv
XI2 san sanb vdd vss comparator_inv
* SR latch of two NOR gates: sap falls (sapb rises) when inp > inn and sets outp = 1; both low (reset) holds
XG1 sanb outn outp vdd vss comparator_nor2
XG2 sapb outp outn vdd vss comparator_nor2

* estimate: wiring of the StrongARM's output nodes and of the latch outputs
cw_sap sap vss 2f
* estimate
cw_san san vss 2f
* estimate
cw_outp outp vss 3f
* estimate
cw_outn outn vss 3f
.ends comparator

* inverter: 0.5/0.15 nfet, 1/0.15 pfet; a small and state-independent load on the StrongARM outputs
.subckt comparator_inv a y vdd vss
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN y a vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends comparator_inv

* two-input NOR, y = not (a or b); 2/0.15 pfet in series, 0.5/0.15 nfet in parallel
.subckt comparator_nor2 a b y vdd vss
XMP1 n1 a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 y b n1 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1 y a vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN2 y b vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends comparator_nor2
