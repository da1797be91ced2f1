* KORUND-LADDER tone: 1 Vpp differential 100 kHz through 100 ohm a side; gain, THD (H2..H5) and power
* Figures (schematic), from benches/post_adc.py tone over the last 100 periods of the 10 MHz clock (one period of the
* tone, coherent) after 6 us of settling: gain_100k_db and thd_db from the ADC's samples, gain_out_100k_db and
* thd_out_db from the outputs read 1 ns before each fall of smp, adc_gain and adc_thd_db of the ADC model alone (its
* reference copy), and power_mw from the macro's own supply current over the same 10 us.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param fclk=10e6 duty=0.5 en_at=0.2u
.param cal_v=0 swap_v=0 cmpclk_v=0
.param t5_v={vdd} t4_v=0 t3_v=0 t2_v=0 t1_v=0 t0_v=0
.include harness.inc
.include pins.inc

* 0.25 V peak a side in antiphase: 1 Vpp differential, through 100 ohm a side
vip ip_src 0 sin(0.9 0.25 100k 0 0 0)
rip ip_src inp 100
vin in_src 0 sin(0.9 -0.25 100k 0 0 0)
rin in_src inn 100

.save v(adcbp) v(adcbn) v(adcrbp) v(adcrbn) v(adcrefp) v(adcrefn) v(smp) v(outp) v(outn) i(vdd)
.tran 0.5n 16.1u
.control
run
set wr_singlescale
set wr_vecnames
wrdata adc.dat v(adcbp) v(adcbn) v(adcrbp) v(adcrbn) v(adcrefp) v(adcrefn) v(smp) v(outp) v(outn) i(vdd)
.endc
.end
