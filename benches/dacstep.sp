* dacstep bench: the trim DAC through the whole filter, input at vcm
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param fclk=10e6 duty=0.5 en_at=0.2u
.include harness.inc

* inputs at vcm through 100 ohm a side, cal, swap and cmp_clk low
rip vcm_src inp 100
rin vcm_src inn 100
vcal cal_src 0 0
rcal cal_src cal 200
vswap swap_src 0 0
rswap swap_src swap 200
vcmpclk cmpclk_src 0 0
rcmpclk cmpclk_src cmp_clk 200

* code through 200 ohm a bit, 31 to 5.5 us, 32 to 8 us, 33 to 10.5 us, 0 to 13.5 us, then 63
* Code 31 holds until the start-up has settled to a few tenths of a millivolt (4.7 us). Each code is read over its
* last 0.8 us, so that each step is read between neighbouring windows.
vt5 t5_src 0 pwl(0 0 5.500u 0 5.501u {vdd} 10.500u {vdd} 10.501u 0 13.500u 0 13.501u {vdd})
rt5 t5_src t5 200
vt4 t4_src 0 pwl(0 {vdd} 5.500u {vdd} 5.501u 0 13.500u 0 13.501u {vdd})
rt4 t4_src t4 200
vt3 t3_src 0 pwl(0 {vdd} 5.500u {vdd} 5.501u 0 13.500u 0 13.501u {vdd})
rt3 t3_src t3 200
vt2 t2_src 0 pwl(0 {vdd} 5.500u {vdd} 5.501u 0 13.500u 0 13.501u {vdd})
rt2 t2_src t2 200
vt1 t1_src 0 pwl(0 {vdd} 5.500u {vdd} 5.501u 0 13.500u 0 13.501u {vdd})
rt1 t1_src t1 200
vt0 t0_src 0 pwl(0 {vdd} 5.500u {vdd} 5.501u 0 8.000u 0 8.001u {vdd} 10.500u {vdd} 10.501u 0 13.500u 0 13.501u {vdd})
rt0 t0_src t0 200

.save v(adcbp) v(adcbn) v(adcrbp) v(adcrbn) v(adcrefp) v(adcrefn) v(smp)
.tran 0.5n 16.5u
.control
run
set wr_singlescale
set wr_vecnames
wrdata adc.dat v(adcbp) v(adcbn) v(adcrbp) v(adcrbn) v(adcrefp) v(adcrefn) v(smp)
.endc
.end
