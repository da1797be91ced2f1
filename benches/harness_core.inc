* top-level bench harness without the ADC model's instance

.include ../cells/korund_ladder.spice

* KLU, the sparse solver for circuits of this size: the same figures as Sparse 1.3 in about three quarters of the time
.options klu

* The length of the ADC model's reset delay resistor, for a 10 MHz clock; clk20.sp sets its own after this file.
.param adc_rst_l=100

* Supply, vcm and en ramp from supply_from x their level over supply_ramp, and the clock starts at clk_at. The
* defaults hold them steady from the start, and a start-up deck sets them after including this file.
.param supply_from=1 supply_ramp=1n en_rise=1n clk_at=0

* --- supply of the macro alone, whose current is the macro's power, and the ADC model's own
vdd vdd 0 pwl(0 {supply_from*vdd} {supply_ramp} {vdd})
vdda vdda 0 pwl(0 {supply_from*vdd} {supply_ramp} {vdd})

* --- vcm, the ADC's reference, 0.9 V through 100 ohm
vvcm vcm_src 0 pwl(0 {supply_from*0.9} {supply_ramp} 0.9)
rvcm vcm_src vcm 100

* --- clock at the deck's fclk and duty, rail to rail with 1 ns edges, through 50 ohm
vclk clk_src 0 pulse(0 {vdd} {clk_at} 1n 1n {duty/fclk - 1n} {1/fclk})
rclk clk_src clk 50

* --- en rises at the deck's en_at, through 200 ohm (a pad driver)
ven en_src 0 pwl(0 0 {en_at} 0 {en_at + en_rise} {vdd})
ren en_src en 200

* --- the macro, its inputs and logic pins driven by the deck
xdut inp inn outp outn vcm clk smp en cal swap cmp_clk cmp_out t5 t4 t3 t2 t1 t0 vdd 0 korund_ladder
* one gate load on the comparator output, a logic input of the controller
ccmp cmp_out 0 5f

* --- the ADC model's instance is in benches/harness.inc (on smp) or benches/tone_clk.sp (on CLK)
* The deck saves v(smp) and measure.traces.ADC_NODES for measure.traces.adc_samples.

* --- the ADC model's own gain
* A second copy samples a known signal, 0.25 V peak differential at 100 kHz through 10 ohm a side, on its own vcm
* and its own buffer of smp. Its samples against v(adcrefp) - v(adcrefn) give the gain g of the ADC model alone.
vadcrefp adcrefp 0 sin(0.9 0.125 100k 0 0 0)
radcrefp adcrefp adcrip 10
vadcrefn adcrefn 0 sin(0.9 -0.125 100k 0 0 0)
radcrefn adcrefn adcrin 10
vadcrcm adcrcm_src 0 0.9
radcrcm adcrcm_src adcrcm 100
xadcrcm adcrcm 0 sky130_fd_pr__cap_mim_m3_1 w=25.35 l=25.35 m=15 mf=15
xadcrb1 smp adcrsmpb vdda 0 harness_inv
xadcrb2 adcrsmpb adcrsmp vdda 0 harness_inv
xadcr adcrip adcrin adcrsmp adcrcm adcrbp adcrbn adcrd2 vdda 0 harness_adc

* harness_adc: the input of a SAR ADC, the macro's next stage, bottom-plate sampled
* While smp is high each 1 pF capacitor tracks the output on its top plate with its bottom plate at vcm. When smp
* falls, the bottom-plate switch opens first and isolates the charge, and the top-plate switch 0.4 to 0.5 ns later.
* From 1.5 to 3 ns after the fall the top plates are driven to vcm, as a SAR's DAC does, so that the isolated
* bottom plates hold vcm - g (vin - vcm) with g = C / (C + Cp), which is what the ADC converts. From 12 ns or more
* after the fall the bottom plates are reset to vcm, so that each new sample kicks the output as a SAR ADC does.
.subckt harness_adc inp inn smp vcm bp bn d2 vdd vss
* 1 pF sampling capacitor a side, top plates sp sn, bottom plates bp bn
xcsp sp bp sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35
xcsn sn bn sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35
* estimate: bottom-plate parasitic (metal3 of 500 um^2) and wiring
cwbp bp vss 25f
* estimate: as bp
cwbn bn vss 25f
xsmpb smp smpb vdd vss harness_inv
xsmpl1 smpb smpl1 vdd vss harness_inv
xsmpl2 smpl1 smpl2 vdd vss harness_inv
xsmpl smpl2 smpl vdd vss harness_inv

* sampling, top plates on the late copy of smp (smpl and its complement smpl2), bottom plates on smp itself
xswp inp sp smpl smpl2 vdd vss tgate
xswn inn sn smpl smpl2 vdd vss tgate
xsbp vcm bp smp smpb vdd vss tgate
xsbn vcm bn smp smpb vdd vss tgate

* top plates to vcm on drv = nor(smp, smp delayed by about 1.5 ns), well after the top-plate switch has opened
xe1 smp e1 vdd vss harness_inv
xre e1 e2 vss sky130_fd_pr__res_high_po w=0.35 l=6
xce e2 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xe3 e2 smpe vdd vss harness_inv
xdrv smp smpe drv vdd vss harness_nor2
xdrvb drv drvb vdd vss harness_inv
xdsp vcm sp drv drvb vdd vss tgate
xdsn vcm sn drv drvb vdd vss tgate

* reset on rst = nor(smp, smp delayed by about 14 ns at 10 MHz), 93 kohm (l = adc_rst_l = 100) and 0.3 pF between
* two inverters; the delay node d2 is a port, so that a deck at another clock can empty it while smp is high
xd1 smp d1 vdd vss harness_inv
xrd d1 d2 vss sky130_fd_pr__res_high_po w=0.35 l={adc_rst_l}
xcd d2 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xd3 d2 smpd vdd vss harness_inv
xrst smp smpd rst vdd vss harness_nor2
xrstb rst rstb vdd vss harness_inv
xrbp vcm bp rst rstb vdd vss tgate
xrbn vcm bn rst rstb vdd vss tgate
.ends harness_adc
.subckt harness_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends harness_inv
.subckt harness_nor2 a b y vdd vss
xpa m a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb y b m vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends harness_nor2
