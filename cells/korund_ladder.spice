* korund_ladder: the filter macro with its prefilter, bias, clock generator and offset trim path
.subckt korund_ladder inp inn outp outn vcm clk smp en cal swap cmp_clk cmp_out t5 t4 t3 t2 t1 t0 vdd vss

xpf inp inn pfp pfn vss prefilter
* The prefilter's outputs cross into integ1, so that outp - outn = +(inp - inn)/2 at DC although the ladder inverts.
xi1 pfn pfp v1p v1n v2p v2n sump1 sumn1 sump1 sumn1 cal vcm vcmi vbp vbpc vbnc vbn vref
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd vss integ1
xi2 v1p v1n outp outn v2p v2n s2p s2n s2p s2n vcm vcmi vbp vbpc vbnc vbn vref
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd vss integ2
xi3 v2p v2n outp outn s3p s3n s3p s3n vcm vcmi vbp vbpc vbnc vbn vref
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd vss integ3
* trim DAC on integ1's summing nodes, a code above 32 drives the output negative
xdac t5 t4 t3 t2 t1 t0 ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb sump1 sumn1 vcmi vtrimp vtrimn vdd vss trimdac
xclk clk en ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb smp vdd vss clkgen
xbias en vcm vbp vbpc vbnc vbn vref vcmi vtrimp vtrimn vdd vss bias

* --- swap: four transmission gates from the outputs to the comparator, enabled only while cal is high
* With cal high C4 samples vcm while the input pins stay connected. swap low feeds outp to the comparator's inp,
* swap high crosses the pair.
xiswap swap swapb vdd vss korund_inv
xist cal swapb sstb vdd vss korund_nand2
xist2 sstb sst vdd vss korund_inv
xisx cal swap ssxb vdd vss korund_nand2
xisx2 ssxb ssx vdd vss korund_inv
xsw_pp outp cmpp sst sstb vdd vss tgate
xsw_nn outn cmpn sst sstb vdd vss tgate
xsw_pn outp cmpn ssx ssxb vdd vss tgate
xsw_np outn cmpp ssx ssxb vdd vss tgate

* --- comparator, strobed on ph1 in periods where cmp_clk is high
* The strobe ends with the late ph1, after ph1e has fallen, so that the comparator's reset kick (about 7 mV on V3)
* comes after integ2's C9 has sampled V3, which a strobe ending with smp would not. cmp_out holds each decision
* until the next strobe.
xicc ph1 cmp_clk cclkb vdd vss korund_nand2
xicc2 cclkb cclk vdd vss korund_inv
xcmp cmpp cmpn cclk cmp_out cmp_outb vdd vss comparator

* --- vcm decoupling, 19.5 pF
* vcm comes in through the ADC reference's 100 ohm, and this keeps the kick of every vcm switch under 1 mV.
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=25.35 l=25.35 m=15 mf=15

* estimate: comparator input wiring
cw_cmpp cmpp vss 10f
* estimate: as cmpp
cw_cmpn cmpn vss 10f
.ends korund_ladder

.subckt korund_inv a y vdd vss
* control edges of about 0.1 ns into a few switch gates
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends korund_inv

.subckt korund_nand2 a b y vdd vss
* series NMOS doubled for a balanced fall
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna y a m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb m b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends korund_nand2
