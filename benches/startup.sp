* startup bench: the whole macro from 0 V, supply, en and vcm ramped together over 1 us
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param fclk=10e6 duty=0.5 en_at=1p
.param cal_v=0 swap_v=0 cmpclk_v=0
.param t5_v={vdd} t4_v=0 t3_v=0 t2_v=0 t1_v=0 t0_v=0
.include harness.inc
.include pins.inc
* The bias starts with all its real loads, and the clock starts at the end of the ramp.
.param supply_from=0 supply_ramp=1u en_rise=1u clk_at=1u

* inputs at vcm, ramped with it, through 100 ohm a side
vip ip_src 0 pwl(0 0 1u 0.9)
rip ip_src inp 100
vin in_src 0 pwl(0 0 1u 0.9)
rin in_src inn 100

* probes on the bias nets (bench only), fed from the ADC's supply so that the macro's meter does not see them
* Each copies a branch of the OTAs: one tail finger (vbp), two sink fingers with the drain at 0.3 V (vbn) and one
* PMOS source finger with the drain at 0.9 V (vref).
xpbp dbp xdut.vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
vpbp dbp 0 0
xpbn dbn xdut.vbn 0 0 sky130_fd_pr__nfet_01v8 w=3.75 l=2 mult=2 m=2 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
vpbn dbn0 dbn 0
vpbn0 dbn0 0 0.3
xpref dref xdut.vref vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
vpref dref dref0 0
vpref0 dref0 0 0.9

.save i(vdd) i(vpbp) i(vpbn) i(vpref) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(outp) v(outn) v(vcm)
+ v(xdut.vcmi) v(xdut.vtrimp) v(xdut.vtrimn)
.tran 0.5n 4u
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata startup.dat i(vdd) i(vpbp) i(vpbn) i(vpref) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(outp) v(outn) v(vcm) v(xdut.vcmi) v(xdut.vtrimp) v(xdut.vtrimn)
.endc
.end
