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

* code through 200 ohm a bit: 31 to 5.5 us, 32 to 10.8 us, 33 to 16.1 us, 0 to 21.4 us, then 63 to the end
* Code 31 holds until the start-up has settled to a few tenths of a millivolt (4.7 us). Each later code holds 5.3 us
* and is read over its last 0.8 us, 4.5 us after its step, when the filter's ringing (a 0.64 us envelope) has decayed
* to about 0.1 % of the step; 2.2 us after an 80 mV step it still held 2 %.
vt5 t5_src 0 pwl(0 0 5.500u 0 5.501u {vdd} 16.100u {vdd} 16.101u 0 21.400u 0 21.401u {vdd})
rt5 t5_src t5 200
vt4 t4_src 0 pwl(0 {vdd} 5.500u {vdd} 5.501u 0 21.400u 0 21.401u {vdd})
rt4 t4_src t4 200
vt3 t3_src 0 pwl(0 {vdd} 5.500u {vdd} 5.501u 0 21.400u 0 21.401u {vdd})
rt3 t3_src t3 200
vt2 t2_src 0 pwl(0 {vdd} 5.500u {vdd} 5.501u 0 21.400u 0 21.401u {vdd})
rt2 t2_src t2 200
vt1 t1_src 0 pwl(0 {vdd} 5.500u {vdd} 5.501u 0 21.400u 0 21.401u {vdd})
rt1 t1_src t1 200
vt0 t0_src 0 pwl(0 {vdd} 5.500u {vdd} 5.501u 0 10.800u 0 10.801u {vdd} 16.100u {vdd} 16.101u 0 21.400u 0 21.401u {vdd})
rt0 t0_src t0 200

* The print step of 5 ns is also ngspice's largest step, so the clock edges alone set the time steps, as in the trim
* bench: at tt the four figures lay within 0.008 mV of a run at 0.5 ns, which took 1.6 times as long.
.save v(adcbp) v(adcbn) v(adcrbp) v(adcrbn) v(adcrefp) v(adcrefn) v(smp)
.tran 5n 26.7u
.control
run
set wr_singlescale
set wr_vecnames
wrdata adc.dat v(adcbp) v(adcbn) v(adcrbp) v(adcrbn) v(adcrefp) v(adcrefn) v(smp)
.endc
.end
