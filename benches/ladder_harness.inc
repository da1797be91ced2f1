* ladder harness: the three integrators as the top level joins them, with their real loads

.include ../cells/korund_ladder.spice

vdd vdd 0 {vdd}
vdda vdda 0 {vdd}

* vcm through 100 ohm with the macro's 19.5 pF of decoupling
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 100
xcvcm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=25.35 l=25.35 m=15 mf=15

ven en_src 0 {vdd}
ren en_src en 200

* clock, 10 MHz with 1 ns edges through 50 ohm
* Its levels are the deck's clk_lo and clk_hi in units of vdd, the first its DC value.
vclk clk_src 0 pulse({clk_lo*vdd} {clk_hi*vdd} 0 1n 1n 49n 100n)
rclk clk_src clk 50

* inputs held at vcm, 100 ohm a side
vinp ip_src 0 0.9
vinn in_src 0 0.9
rinp ip_src inp 100
rinn in_src inn 100

* logic pins low (cal, swap, cmp_clk) and code 32, each through 200 ohm
rcal cal 0 200
rswap swap 0 200
rcmpclk cmp_clk 0 200
rt5 vdd t5 200
rt4 t4 0 200
rt3 t3 0 200
rt2 t2 0 200
rt1 t1 0 200
rt0 t0 0 200

* the ladder as in cells/korund_ladder.spice, OTA2's and OTA3's gates left for the deck's loop probes
xpf inp inn pfp pfn 0 prefilter
xi1 pfn pfp v1p v1n v2p v2n s1p s1n s1p s1n cal vcm vcmi vbp vbpc vbnc vbn vref
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd 0 integ1
xi2 v1p v1n v3p v3n v2p v2n s2p s2n g2p g2n vcm vcmi vbp vbpc vbnc vbn vref
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd 0 integ2
xi3 v2p v2n v3p v3n s3p s3n g3p g3n vcm vcmi vbp vbpc vbnc vbn vref
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd 0 integ3
xdac t5 t4 t3 t2 t1 t0 ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb s1p s1n vcmi vtrimp vtrimn vdd 0 trimdac
xclk clk en ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb smp vdd 0 clkgen
xbias en vcm vbp vbpc vbnc vbn vref vcmi vtrimp vtrimn vdd 0 bias

* swap gates and comparator on the outputs, as in the top level
xiswap swap swapb vdd 0 korund_inv
xist cal swapb sstb vdd 0 korund_nand2
xist2 sstb sst vdd 0 korund_inv
xisx cal swap ssxb vdd 0 korund_nand2
xisx2 ssxb ssx vdd 0 korund_inv
xsw_pp v3p cmpp sst sstb vdd 0 tgate
xsw_nn v3n cmpn sst sstb vdd 0 tgate
xsw_pn v3p cmpn ssx ssxb vdd 0 tgate
xsw_np v3n cmpp ssx ssxb vdd 0 tgate
xicc ph1 cmp_clk cclkb vdd 0 korund_nand2
xicc2 cclkb cclk vdd 0 korund_inv
xcmp cmpp cmpn cclk cmp_out cmp_outb vdd 0 comparator
* estimate: comparator input wiring, as in the top level
cw_cmpp cmpp 0 10f
* estimate: as cmpp
cw_cmpn cmpn 0 10f
ccmp cmp_out 0 5f

* ADC on the outputs, the model of benches/harness.inc
xadc v3p v3n smp vcm adcbp adcbn vdda 0 ladder_adc
.subckt ladder_adc inp inn smp vcm bp bn vdd vss
* 1 pF sampling capacitor a side, top plates sp sn, bottom plates bp bn
xcsp sp bp sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35
xcsn sn bn sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35
* estimate: bottom-plate parasitic (metal3 of 500 um^2) and wiring
cwbp bp vss 25f
* estimate: as bp
cwbn bn vss 25f
xsmpb smp smpb vdd vss ladder_inv
xsmpl1 smpb smpl1 vdd vss ladder_inv
xsmpl2 smpl1 smpl2 vdd vss ladder_inv
xsmpl smpl2 smpl vdd vss ladder_inv

* sampling, top plates on the late copy of smp (smpl and its complement smpl2), bottom plates on smp itself
xswp inp sp smpl smpl2 vdd vss tgate
xswn inn sn smpl smpl2 vdd vss tgate
xsbp vcm bp smp smpb vdd vss tgate
xsbn vcm bn smp smpb vdd vss tgate

* top plates to vcm on drv = nor(smp, smp delayed by about 1.5 ns), well after the top-plate switch has opened
xe1 smp e1 vdd vss ladder_inv
xre e1 e2 vss sky130_fd_pr__res_high_po w=0.35 l=6
xce e2 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xe3 e2 smpe vdd vss ladder_inv
xdrv smp smpe drv vdd vss ladder_nor2
xdrvb drv drvb vdd vss ladder_inv
xdsp vcm sp drv drvb vdd vss tgate
xdsn vcm sn drv drvb vdd vss tgate

* reset on rst = nor(smp, smp delayed by about 20 ns), 93 kohm and 0.3 pF between two inverters
xd1 smp d1 vdd vss ladder_inv
xrd d1 d2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xcd d2 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xd3 d2 smpd vdd vss ladder_inv
xrst smp smpd rst vdd vss ladder_nor2
xrstb rst rstb vdd vss ladder_inv
xrbp vcm bp rst rstb vdd vss tgate
xrbn vcm bn rst rstb vdd vss tgate
.ends ladder_adc
.subckt ladder_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ladder_inv
.subckt ladder_nor2 a b y vdd vss
xpa m a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb y b m vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ladder_nor2

* bench-only pull-ups on the clock generator's enable latches
* The latches are set only by clock edges after en rises, so a frozen operating point may find them cleared and
* every phase low. The pull-ups hold them set, as a clocked start-up leaves them.
rqm xclk.m vdd 2k
rqs2 xclk.s2 vdd 2k
rqs1 xclk.s1 vdd 2k
