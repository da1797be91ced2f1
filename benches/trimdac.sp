* trimdac bench: the trim DAC's charge per code into held summing nodes, its LSB and its major-carry steps
* ngspice's default charge tolerance (1e-14 C) is 8 LSB. With 1e-17 C the carry steps read within 1 % of a finer
* run (chgtol 1e-18, reltol 1e-4, 0.1 ns steps) at tt, but the 47 to 48 step reads 11 % high at ff_cold; dac_dnl's
* bound of 0.5 LSB holds that, and the finer options cost 3.5 times the time of its 20 seeds.
.options chgtol=1e-17 abstol=1e-14

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../cells/clkgen.spice
.include ../cells/bias.spice
.include ../cells/trimdac.spice

Vdd vdd 0 {vdd}
Vss vss 0 0

* clock and enable as at the macro's pins, vcm (the ADC's reference) through 100 ohm with the macro's decoupling
Vclk clk_src 0 PULSE(0 {vdd} 0 1n 1n 49n 100n)
Rclk clk_src clk 50
Ven en_src 0 PWL(0 0 50n 0 51n {vdd})
Ren en_src en 200
Vvcm vcm_src 0 0.9
Rvcm vcm_src vcm 100
XCvcm vcm vss sky130_fd_pr__cap_mim_m3_1 W=25.35 L=25.35 m=15 mf=15
Xclk clk en ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb smp vdd vss clkgen
Csmp smp vss 0.3p
Xbias en vcm vbp vbpc vbnc vbn vref vcmi vtrimp vtrimn vdd vss bias

* code through 50 ohm, 32 until 2.01 us while the references settle
* Then 0, 15, 16, 31, 32, 47, 48 and 63 for two periods each, changed early in ph1. The references' draw depends on
* the code, so the steps at the carries are read directly, not summed from single bits.
Vd5 dsrc5 0 PWL(0 {vdd} 2010.0n {vdd} 2011.0n 0 2810.0n 0 2811.0n {vdd})
Vd4 dsrc4 0 PWL(0 0 2410.0n 0 2411.0n {vdd} 2810.0n {vdd} 2811.0n 0 3210.0n 0 3211.0n {vdd})
Vd3 dsrc3 0 PWL(0 0 2210.0n 0 2211.0n {vdd} 2410.0n {vdd} 2411.0n 0 2610.0n 0 2611.0n {vdd} 2810.0n {vdd} 2811.0n 0 3010.0n 0 3011.0n {vdd} 3210.0n {vdd} 3211.0n 0 3410.0n 0 3411.0n {vdd})
Vd2 dsrc2 0 PWL(0 0 2210.0n 0 2211.0n {vdd} 2410.0n {vdd} 2411.0n 0 2610.0n 0 2611.0n {vdd} 2810.0n {vdd} 2811.0n 0 3010.0n 0 3011.0n {vdd} 3210.0n {vdd} 3211.0n 0 3410.0n 0 3411.0n {vdd})
Vd1 dsrc1 0 PWL(0 0 2210.0n 0 2211.0n {vdd} 2410.0n {vdd} 2411.0n 0 2610.0n 0 2611.0n {vdd} 2810.0n {vdd} 2811.0n 0 3010.0n 0 3011.0n {vdd} 3210.0n {vdd} 3211.0n 0 3410.0n 0 3411.0n {vdd})
Vd0 dsrc0 0 PWL(0 0 2210.0n 0 2211.0n {vdd} 2410.0n {vdd} 2411.0n 0 2610.0n 0 2611.0n {vdd} 2810.0n {vdd} 2811.0n 0 3010.0n 0 3011.0n {vdd} 3210.0n {vdd} 3211.0n 0 3410.0n 0 3411.0n {vdd})
Rd5 dsrc5 d5 50
Rd4 dsrc4 d4 50
Rd3 dsrc3 d3 50
Rd2 dsrc2 d2 50
Rd1 dsrc1 d1 50
Rd0 dsrc0 d0 50

* measuring fixture in place of integrator 1's virtual ground, 0.5 V through 10 ohm and an ammeter a side
Vsk sk 0 0.5
Rskp sk akp 10
Rskn sk akn 10
Vamp akp sump 0
Vamn akn sumn 0

* reference for the output scale, a 1.0 pF MIM like C4 charged by 0.1 V
Vc4 c4s 0 PWL(0 0 10n 0 11n 0.1)
Vac4 c4s c4a 0
XC4 c4a vss sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21

Xdac d5 d4 d3 d2 d1 d0 ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb sump sumn vcmi vtrimp vtrimn vdd vss trimdac

.save i(vac4) i(vamp) i(vamn) v(vtrimp) v(vtrimn) v(ph2)

.control
set num_threads=1
tran 0.5n 3.63u
* charge of each code over its second period, from the middle of ph1 to the middle of the next, so that switch
* charge at every edge counts
meas tran ap_0 integ i(vamp) from=2125.0n to=2225.0n
meas tran an_0 integ i(vamn) from=2125.0n to=2225.0n
meas tran ap_15 integ i(vamp) from=2325.0n to=2425.0n
meas tran an_15 integ i(vamn) from=2325.0n to=2425.0n
meas tran ap_16 integ i(vamp) from=2525.0n to=2625.0n
meas tran an_16 integ i(vamn) from=2525.0n to=2625.0n
meas tran ap_31 integ i(vamp) from=2725.0n to=2825.0n
meas tran an_31 integ i(vamn) from=2725.0n to=2825.0n
meas tran ap_32 integ i(vamp) from=2925.0n to=3025.0n
meas tran an_32 integ i(vamn) from=2925.0n to=3025.0n
meas tran ap_47 integ i(vamp) from=3125.0n to=3225.0n
meas tran an_47 integ i(vamn) from=3125.0n to=3225.0n
meas tran ap_48 integ i(vamp) from=3325.0n to=3425.0n
meas tran an_48 integ i(vamn) from=3325.0n to=3425.0n
meas tran ap_63 integ i(vamp) from=3525.0n to=3625.0n
meas tran an_63 integ i(vamn) from=3525.0n to=3625.0n
meas tran qc4 integ i(vac4) from=5n to=60n
meas tran vtp find v(vtrimp) at=2798n
meas tran vtn find v(vtrimn) at=2798n
let q0_fc = 1e15*(-ap_0 + an_0)/2
let q15_fc = 1e15*(-ap_15 + an_15)/2
let q16_fc = 1e15*(-ap_16 + an_16)/2
let q31_fc = 1e15*(-ap_31 + an_31)/2
let q32_fc = 1e15*(-ap_32 + an_32)/2
let q47_fc = 1e15*(-ap_47 + an_47)/2
let q48_fc = 1e15*(-ap_48 + an_48)/2
let q63_fc = 1e15*(-ap_63 + an_63)/2
let vr_mv = 1000*(vtp - vtn)
let c4_pf = 1e12*qc4/0.1
print q0_fc q15_fc q16_fc q31_fc q32_fc q47_fc q48_fc q63_fc vr_mv c4_pf > charges.txt
.endc

.end
