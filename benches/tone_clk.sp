* tone_clk bench: the tone bench with the ADC model clocked from CLK instead of smp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param fclk=10e6 duty=0.5 en_at=0.2u
.param cal_v=0 swap_v=0 cmpclk_v=0
.param t5_v={vdd} t4_v=0 t3_v=0 t2_v=0 t1_v=0 t0_v=0
.include harness_core.inc
* the ADC model on CLK through two inverters instead of smp
xadcc1 clk adcclkb vdda 0 harness_inv
xadcc2 adcclkb adcclk vdda 0 harness_inv
xadc outp outn adcclk vcm adcbp adcbn adcd2 vdda 0 harness_adc
.include pins.inc

* 0.25 V peak a side in antiphase, 1 Vpp differential, through 100 ohm a side
vip ip_src 0 sin(0.9 0.25 100k 0 0 0)
rip ip_src inp 100
vin in_src 0 sin(0.9 -0.25 100k 0 0 0)
rin in_src inn 100

.save v(adcbp) v(adcbn) v(adcrbp) v(adcrbn) v(adcrefp) v(adcrefn) v(smp) v(adcclk) v(outp) v(outn) i(vdd)
.tran 0.5n 16.1u
.control
run
set wr_singlescale
set wr_vecnames
wrdata adc.dat v(adcbp) v(adcbn) v(adcrbp) v(adcrbn) v(adcrefp) v(adcrefn) v(smp) v(adcclk) v(outp) v(outn) i(vdd)
.endc
.end
