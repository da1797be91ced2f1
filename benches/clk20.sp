* KORUND-LADDER clk20: the whole macro clocked at 20 MHz (1 MHz corner), three small coherent tones (200 kHz, 1 MHz, 4 MHz)
* Figures (benches/post_adc.py clk20), from the ADC's samples: gain_200k_db, gain_1m_db and atten_4m_db (the 200 kHz
* gain minus the 4 MHz gain), and the same from the outputs read 1 ns before each fall of smp (gain_out_*,
* atten_out_4m_db). Each tone is 0.1 V peak differential through 100 ohm a side; the record is the last 100 periods
* of the clock (1, 5 and 20 periods of the tones), after 2.7 us. The ADC model's plates are read 6 ns after smp
* falls, as at 10 MHz, before its reset (10 ns or later at every corner).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param fclk=20e6 duty=0.5 en_at=0.2u
.param cal_v=0 swap_v=0 cmpclk_v=0
.param t5_v={vdd} t4_v=0 t3_v=0 t2_v=0 t1_v=0 t0_v=0
.include harness.inc
.include pins.inc

* The ADC model's reset at this clock: its delay node is emptied while smp is high, each copy by its own smp, and
* its resistor is 60 kohm (l = 64), so that the reset starts 10 to 17 ns after smp falls at every corner, after the
* read at 6 ns and before smp rises again. Left as at 10 MHz, the delay never settles and reaches the read at ss_cold.
.param adc_rst_l=64
xpd adcd2 smp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdr adcrd2 adcrsmp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* three tones, 0.05 V peak a side each in antiphase, summed by series sources, through 100 ohm a side
vip1 ip1 0 sin(0.9 0.05 200k 0 0 0)
vip2 ip2 ip1 sin(0 0.05 1meg 0 0 0)
vip3 ip_src ip2 sin(0 0.05 4meg 0 0 0)
rip ip_src inp 100
vin1 in1 0 sin(0.9 -0.05 200k 0 0 0)
vin2 in2 in1 sin(0 -0.05 1meg 0 0 0)
vin3 in_src in2 sin(0 -0.05 4meg 0 0 0)
rin in_src inn 100

* nodes.dat (not read by the post): the prefilter's outputs, V1, V2 and the phases, for the loading and settling
* figures of the design notes
.save v(adcbp) v(adcbn) v(adcrbp) v(adcrbn) v(adcrefp) v(adcrefn) v(smp) v(outp) v(outn)
.save v(inp) v(inn) v(xdut.pfp) v(xdut.pfn) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
.save v(xdut.ph1e) v(xdut.ph2) v(xdut.ph2e)
.tran 0.5n 7.7u
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata adc.dat v(adcbp) v(adcbn) v(adcrbp) v(adcrbn) v(adcrefp) v(adcrefn) v(smp) v(outp) v(outn)
wrdata nodes.dat v(inp) v(inn) v(xdut.pfp) v(xdut.pfn) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.ph1e) v(xdut.ph2) v(xdut.ph2e)
.endc
.end
