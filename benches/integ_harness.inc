* KORUND-LADDER first-integrator harness, included by the integ and loop benches.
* integ1 with the macro's own clock generator, bias and trim DAC (code 32, the reset code), its output V1 loaded by
* integ2's input branches (integ2 whole, its V3 inputs at vcm), as in the macro. integ1's V2 inputs sit at vcm, so
* that its steps come from its input alone. OTA1's and OTA2's input gates g1p g1n, g2p g2n are left for the
* including deck to join to the summing nodes s1p s1n, s2p s2n (directly, or through a loop probe).
* The including deck sets .param clk_lo clk_hi (the CLK source's two levels, 0 or 1 x vdd; its DC value is the
* first), hold_from hold_to (a stretch of time in which CLK stays at 0), and vin_a vin_b t_ab t_ba t_ab2 t_ba2
* (differential input levels, and the times of the steps between them).

.include ../cells/integ1.spice
.include ../cells/integ2.spice

vdd vdd 0 {vdd}
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 100
* the macro decouples vcm on chip (19.5 pF, as in the top level)
xcvcm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=25.35 l=25.35 m=15 mf=15
ven en_src 0 {vdd}
ren en_src en 200

* clock: 10 MHz, 1 ns edges, through 50 ohm; held at 0 between hold_from and hold_to
vclkp clkp 0 pulse({clk_lo*vdd} {clk_hi*vdd} 0 1n 1n 49n 100n)
bclk clk_src 0 v = (time > hold_from && time < hold_to) ? 0 : v(clkp)
rclk clk_src clk 50

* input: differential vin_a, vin_b from t_ab to t_ba and again from t_ab2 to t_ba2; 1 ns edges, 100 ohm a side
vinp ip_src 0 pwl(0 {0.9 + vin_a/2} {t_ab} {0.9 + vin_a/2} {t_ab + 1n} {0.9 + vin_b/2} {t_ba} {0.9 + vin_b/2} {t_ba + 1n} {0.9 + vin_a/2}
+ {t_ab2} {0.9 + vin_a/2} {t_ab2 + 1n} {0.9 + vin_b/2} {t_ba2} {0.9 + vin_b/2} {t_ba2 + 1n} {0.9 + vin_a/2})
vinn in_src 0 pwl(0 {0.9 - vin_a/2} {t_ab} {0.9 - vin_a/2} {t_ab + 1n} {0.9 - vin_b/2} {t_ba} {0.9 - vin_b/2} {t_ba + 1n} {0.9 - vin_a/2}
+ {t_ab2} {0.9 - vin_a/2} {t_ab2 + 1n} {0.9 - vin_b/2} {t_ba2} {0.9 - vin_b/2} {t_ba2 + 1n} {0.9 - vin_a/2})
rinp ip_src vinp 100
rinn in_src vinn 100

xclk clk en ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb smp vdd 0 clkgen
xbias en vcm vbp vbpc vbnc vbn vref vcmi vtrimp vtrimn vdd 0 bias
* integ1, cal low; its V2 inputs at vcm
rcal cal 0 200
xi1 vinp vinn v1p v1n vcm vcm s1p s1n g1p g1n cal vcm vcmi vbp vbpc vbnc vbn vref
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd 0 integ1
* trim DAC at code 32 (d5 high) on integ1's summing nodes
rd5 vdd d5 200
rd4 d4 0 200
rd3 d3 0 200
rd2 d2 0 200
rd1 d1 0 200
rd0 d0 0 200
xdac d5 d4 d3 d2 d1 d0 ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb s1p s1n vcmi vtrimp vtrimn vdd 0 trimdac
* integ2 as V1's load (its own loop closed; its V3 inputs at vcm)
xi2 v1p v1n vcm vcm v2p v2n s2p s2n g2p g2n vcm vcmi vbp vbpc vbnc vbn vref
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd 0 integ2
* smp drives the ADC and comparator in the macro: its load
csmp smp 0 0.3p
