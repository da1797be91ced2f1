* clkgen: two-phase non-overlapping clock generator with early and late phases and smp

* clkgen_inv: inverter, wn wp l in um
.subckt clkgen_inv a y vdd vss wn=0.5 wp=1 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgen_inv

* clkgen_nand2: smp gate, 1 um devices as a light load on the early chain
.subckt clkgen_nand2 a b y vdd vss
xna y a m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb m b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends clkgen_nand2

* clkgen_slat: set latch with asynchronous clear
* q rises when a and b are both high and falls at once when en is low. A static keeper holds nb, the disable of
* the side that the latch gates.
.subckt clkgen_slat a b en q nb vdd vss
* set stack 0.84 um, beats the 0.42/1 keeper PMOS at every corner
xna nb a m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb m b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* clear, beats the 0.42/1 keeper NMOS
xpc nb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xo nb q vdd vss clkgen_inv wn=0.42 wp=0.84
* keeper, L = 1 so that set and clear win
xk q nb vdd vss clkgen_inv wn=0.42 wp=0.42 l=1
.ends clkgen_slat

* clkgen_side: one side's NOR3 core, reader and early and late pairs
* stop, fbx (the other side's late phase) and dis hold the side off. fbo is the late phase one stage before p, and
* me the early phase two stages from x.
.subckt clkgen_side stop fbx dis fbo me p pb e eb vdd vss
* NOR3 core, PMOS stack 3 um each
* About 3 kohm in series at ss_cold, under 5 % of rgap. fbx sits next to the resistor because it arrives last.
xp1 s1 dis vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2 s2 stop s1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp3 s3 fbx s2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* gap resistor, 61 kohm
* With about 45 fF on x the rise to the reader takes about 1.2 ns. The other side releases the core from one stage
* before its last buffer, so the two sides' buffer delays cancel in the gap and this RC sets most of it. The
* resistor's corner (+14 %, -15 %) and its +0.5e-3/K still move the gap 1.62x from ff_cold to ss_hot.
xr s3 x vss sky130_fd_pr__res_high_po w=0.35 l=66.2
* stop pulls x down fast, so that turn-off is not delayed. fbx and dis only hold it.
xn1 x stop vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 x fbx vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn3 x dis vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* NMOS gate capacitor on x, about 34 fF above Vtn
* It is depleted below Vtn, so the higher Vtn of ss shortens the slow part of the ramp.
xcn vss x vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reader, large against its 4 um load, so that it follows the slow ramp at the low overdrive of ss_cold
* Its gate is part of the gap capacitance.
xr0 x r vdd vss clkgen_inv wn=2 wp=5
* early pair
* The window ends on the early phase, which comes from CLK without the gap resistor. The small me and mb stages
* slow the early rise to meet the late one, and mb's 3 um PMOS brings e's fall forward to eb's.
xa r me vdd vss clkgen_inv wn=0.5 wp=1.8
xebf me eb vdd vss clkgen_inv wn=2.5 wp=5.8
xb me mb vdd vss clkgen_inv wn=0.7 wp=3
xef mb e vdd vss clkgen_inv wn=2.5 wp=8
* late pair
* l1 falls through 15 kohm into about 25 fF, so that the early phases fall 0.3 to 0.4 ns first. Its rise is fast.
xl1p l1 r vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xl1r l1 q vss sky130_fd_pr__res_high_po w=0.35 l=16
xl1n q r vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NMOS gate capacitor on l1, about 9 fF
xce vss l1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2 l1 l2 vdd vss clkgen_inv wn=2 wp=6
* 1 pF drivers, 10-90 % under 0.93 ns at ss_cold
* xlbf is one stage later and stronger, 9/24.
xlf l2 p vdd vss clkgen_inv wn=6 wp=18
xl3 l2 fbo vdd vss clkgen_inv wn=2 wp=7
xlbf fbo pb vdd vss clkgen_inv wn=9 wp=24
.ends clkgen_side

.subckt clkgen clk en ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb smp vdd vss
* inverted CLK for branch B
xi0 clk c0 vdd vss clkgen_inv wn=0.5 wp=1
* branch A, 32 kohm into 53 fF, ka = !CLKd about 1.1 ns later at tt
xra clk na vss sky130_fd_pr__res_high_po w=0.35 l=34
xca na vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xia na ka vdd vss clkgen_inv wn=1 wp=2
* branch B, kb = CLKd, shorter by the delay of c0
* xrb is shorter than xra so that the two windows match at the ss corners, where the window is shortest.
xrb c0 nb vss sky130_fd_pr__res_high_po w=0.35 l=29
xcb nb vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xib nb kb vdd vss clkgen_inv wn=1 wp=2
* enable latches, all cleared at once by en low
* m samples en while CLKd is low. s (side 2) copies m while CLKd is high and side 2 is held, with half a period to
* settle if m was caught mid-transition, and l (side 1) copies s while CLKd is low again. The first phase after en
* rises is a whole ph2, so there is no runt pulse.
xm ka en en m mb vdd vss clkgen_slat
xs kb m en s2 d2 vdd vss clkgen_slat
xl ka s2 en s1 d1 vdd vss clkgen_slat
* side 1 (ph1) stops on ka (CLK low), side 2 (ph2) on kb (CLK high)
xs1 ka fb1 d1 fb2 m1e ph1 ph1b ph1e ph1eb vdd vss clkgen_side
xs2 kb fb2 d2 fb1 m2e ph2 ph2b ph2e ph2eb vdd vss clkgen_side
* smp = side 1's early phase AND CLK, 2/6 um for the ADC's 0.3 pF
* smp rises after ph2 has fallen and falls about 1.2 ns (ff_cold) before ph1e, because the side clocks come
* through the RC delay and smp does not.
xsn m1e clk sn vdd vss clkgen_nand2
xsi sn smp vdd vss clkgen_inv wn=2 wp=6
.ends clkgen
