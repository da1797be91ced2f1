* first-integrator harness of the integ and loop benches, with the macro's clock generator, bias and trim DAC

.include ../cells/integ1.spice
.include ../cells/integ2.spice

vdd vdd 0 {vdd}
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 100
* the macro decouples vcm on chip (19.5 pF, as in the top level)
xcvcm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=25.35 l=25.35 m=15 mf=15
ven en_src 0 {vdd}
ren en_src en 200

* clock at 10 MHz with 1 ns edges through 50 ohm, held at 0 from hold_from to hold_to
* Its levels are the deck's clk_lo and clk_hi in units of vdd, the first its DC value.
vclkp clkp 0 pulse({clk_lo*vdd} {clk_hi*vdd} 0 1n 1n 49n 100n)
bclk clk_src 0 v = (time > hold_from && time < hold_to) ? 0 : v(clkp)
rclk clk_src clk 50

* differential input vin_a, stepping to vin_b from t_ab to t_ba and again from t_ab2 to t_ba2, 100 ohm a side
vinp ip_src 0 pwl(0 {0.9 + vin_a/2} {t_ab} {0.9 + vin_a/2} {t_ab + 1n} {0.9 + vin_b/2} {t_ba} {0.9 + vin_b/2} {t_ba + 1n} {0.9 + vin_a/2}
+ {t_ab2} {0.9 + vin_a/2} {t_ab2 + 1n} {0.9 + vin_b/2} {t_ba2} {0.9 + vin_b/2} {t_ba2 + 1n} {0.9 + vin_a/2})
vinn in_src 0 pwl(0 {0.9 - vin_a/2} {t_ab} {0.9 - vin_a/2} {t_ab + 1n} {0.9 - vin_b/2} {t_ba} {0.9 - vin_b/2} {t_ba + 1n} {0.9 - vin_a/2}
+ {t_ab2} {0.9 - vin_a/2} {t_ab2 + 1n} {0.9 - vin_b/2} {t_ba2} {0.9 - vin_b/2} {t_ba2 + 1n} {0.9 - vin_a/2})
rinp ip_src vinp 100
rinn in_src vinn 100

xclk clk en ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb smp vdd 0 clkgen
xbias en vcm vbp vbpc vbnc vbn vref vcmi vtrimp vtrimn vdd 0 bias
* integ1, cal low, its V2 inputs at vcm so that its steps come from its input alone
* OTA1's gates g1p g1n are left for the deck to join to s1p s1n, directly or through a loop probe.
rcal cal 0 200
xi1 vinp vinn v1p v1n vcm vcm s1p s1n g1p g1n cal vcm vcmi vbp vbpc vbnc vbn vref
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd 0 integ1
* trim DAC at code 32 (d5 high), the reset code, on integ1's summing nodes
rd5 vdd d5 200
rd4 d4 0 200
rd3 d3 0 200
rd2 d2 0 200
rd1 d1 0 200
rd0 d0 0 200
xdac d5 d4 d3 d2 d1 d0 ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb s1p s1n vcmi vtrimp vtrimn vdd 0 trimdac
* integ2 as V1's load, as in the macro, its V3 inputs at vcm and its gates g2p g2n left for the deck
xi2 v1p v1n vcm vcm v2p v2n s2p s2n g2p g2n vcm vcmi vbp vbpc vbnc vbn vref
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd 0 integ2
* smp's load in the macro, the ADC and the comparator
csmp smp 0 0.3p
