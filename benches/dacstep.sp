* KORUND-LADDER dacstep: the trim DAC through the whole filter, input at vcm (R1, and the DAC's range)
* The code steps 31 -> 32 -> 33 -> 0 -> 63: 31 holds 5.5 us (the macro's start-up settles to a few tenths of a
* millivolt by 4.7 us), 32 and 33 2.5 us each, 0 and 63 3 us each (a range step is 40 mV). Each code is read over
* its last 0.8 us from the ADC's samples (benches/post_dacstep.py), so each step is read between neighbouring
* windows. Figures (schematic): dac_step_lo_mv = V(31) - V(32) and dac_step_hi_mv = V(32) - V(33) (one code up
* moves the output down by one LSB, as cells/trimdac.spice states), dac_range_lo_mv = V(0) - V(32) (32 LSB),
* dac_range_hi_mv = V(32) - V(63) (31 LSB), offset_mv = V(32).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param fclk=10e6 duty=0.5 en_at=0.2u
.include harness.inc

* inputs at the common mode, through 100 ohm a side; trim off
rip vcm_src inp 100
rin vcm_src inn 100
vcal cal_src 0 0
rcal cal_src cal 200
vswap swap_src 0 0
rswap swap_src swap 200
vcmpclk cmpclk_src 0 0
rcmpclk cmpclk_src cmp_clk 200

* the code, 200 ohm a bit: 31 (011111) to 5.5 us, 32 (100000) to 8 us, 33 (100001) to 10.5 us, 0 to 13.5 us, then 63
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
