* response bench: three small coherent tones (100 kHz, 500 kHz, 2 MHz) at once, for gain and attenuation
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param fclk=10e6 duty=0.5 en_at=0.2u
.param cal_v=0 swap_v=0 cmpclk_v=0
.param t5_v={vdd} t4_v=0 t3_v=0 t2_v=0 t1_v=0 t0_v=0
.include harness.inc
.include pins.inc

* three tones, 0.05 V peak a side each in antiphase, summed by series sources, through 100 ohm a side
* The record is the last 100 clock periods after 4 us, 1, 5 and 20 periods of the tones.
vip1 ip1 0 sin(0.9 0.05 100k 0 0 0)
vip2 ip2 ip1 sin(0 0.05 500k 0 0 0)
vip3 ip_src ip2 sin(0 0.05 2meg 0 0 0)
rip ip_src inp 100
vin1 in1 0 sin(0.9 -0.05 100k 0 0 0)
vin2 in2 in1 sin(0 -0.05 500k 0 0 0)
vin3 in_src in2 sin(0 -0.05 2meg 0 0 0)
rin in_src inn 100

.save v(adcbp) v(adcbn) v(adcrbp) v(adcrbn) v(adcrefp) v(adcrefn) v(smp) v(outp) v(outn)
.tran 0.5n 14.1u
.control
run
set wr_singlescale
set wr_vecnames
wrdata adc.dat v(adcbp) v(adcbn) v(adcrbp) v(adcrbn) v(adcrefp) v(adcrefn) v(smp) v(outp) v(outn)
.endc
.end
