* comparator: StrongARM latch with an NMOS input pair and a NOR SR latch, for the offset trim

.subckt comparator inp inn clk outp outn vdd vss

* tail switch 1/0.5, weak on purpose
* The tail node falls over about 1 ns instead of inside the strobe edge, which spreads the pair's Cgs charge and
* cuts the kick at a 1 kohm source from 75 mV (with a 4/0.15 tail) to 24 mV. Decision time grows from 0.95 to
* 1.7 ns at ss_cold, and from 2.0 to 3.7 ns at 0.65 V common mode, well inside 5 ns.
XMT tail clk vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair, lvt so that it keeps gate drive above the tail's drop at 0.65 V and ss_cold
* W L = 6 um^2 each gives 2.23 mV of offset sigma a device at 5.456 mV um, 3.15 mV between the two, and separate
* instances mismatch independently. The pair's noise over its 1 ns integration, 0.2 to 0.3 mV rms by hand, is why
* the controller takes the majority of several strobes.
XM1 xp inp tail vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2 xn inn tail vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* cross-coupled NMOS, L = 0.3 for matching, its offset divided by the pair's gain
XM3 sap san xp vss sky130_fd_pr__nfet_01v8 W=4 L=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 san sap xn vss sky130_fd_pr__nfet_01v8 W=4 L=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled PMOS, restores the high side to vdd, L = 0.3 for matching
XM5 sap san vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 san sap vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge of the outputs and the pair's drains, so that no decision is remembered
* 0.42/1, weak on purpose. It still charges about 40 fF in a few ns of the 50 ns reset, but the pair's source then
* rises slowly enough to kick its gates by about 7 mV instead of 60 mV, and its small overlap puts less of the
* strobe edge onto xp and xn. The strobe falls with the late ph1, after ph1e, so that integ2 does not sample this
* kick.
XM7 sap clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM8 san clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM9 xp clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM10 xn clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* inverters give sap and san the same load whatever the latch holds
* A latch input loads its driver differently with its other input high or low, which biased the decision towards
* the last one by over 1 mV.
XI1 sap sapb vdd vss comparator_inv
XI2 san sanb vdd vss comparator_inv
* NOR SR latch, outp = 1 when sap falls (inp above inn), held through the reset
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

* comparator_inv: small inverter, a load on the StrongARM outputs that does not depend on the state
.subckt comparator_inv a y vdd vss
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN y a vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends comparator_inv

* comparator_nor2: two-input NOR
.subckt comparator_nor2 a b y vdd vss
XMP1 n1 a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 y b n1 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1 y a vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN2 y b vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends comparator_nor2
