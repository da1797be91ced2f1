* bias_refs: the bias cell's references vcmi, vtrimp, vtrimn under the filter's switched loads
*
* Supply, en and vcm ramp together from 0 over 1 us (vcm from the ADC's reference through 100 ohm), as in the
* startup bench.  Then, with the clocks still stopped:
*   2.0 us  +0.5 pC kick into vcmi (a 1.0 pF MIM whose far plate steps +0.5 V through 50 ohm, 1 ns edge)
*   2.5 us  -0.5 pC kick (the same plate steps back)
*   2.95 us unloaded DC values of vcmi, vtrimp - vtrimn (the references' own value with no load)
*   3.0 us  the 10 MHz phases start (PULSE sources through 50 ohm, 1 ns edges; ph1 2..50 ns and ph2 52..100 ns
*           of each period, the early phases falling 0.5 ns before the late ones, as in the trimdac bench)
* Loads (the filter's, from kit devices; the ladder's own cells are not needed for them):
*   vcmi: 12 plates of 1 pF (cap_mim_m3_1 22.21 um square) reset to vcmi through the virtual-ground switch
*     (nfet_01v8_lvt 3/0.15, as nsw): 8 plates on ph1e (integrators 1 and 3), 4 on ph2e (integrator 2).  In
*     the other phase each group's plates sit on a node that a 5 MHz source (through 50 ohm) holds at 0.45 V
*     one cycle and 0.55 V the next, so each reset edge brings +-0.4 pC (ph1e) or +-0.2 pC (ph2e) of charge,
*     plus the switches' own injection.
*   vtrimp, vtrimn (and vcmi for its top plates): the trim DAC itself (cells/trimdac.spice, 2 x 65 units of
*     9.2 fF), code 31 (011111: at mid-scale every unit moves, the largest draw); its summing nodes held at
*     0.5 V through 100 ohm (bench stand-in for integrator 1's virtual ground).
* Figures:
*   vcmi_v, vr_v         unloaded DC values (V) of vcmi and vtrimp - vtrimn at 2.95 us
*   vcmi_err_mv          worst |vcmi - unloaded DC| at the end of a phase (0.5 ns before ph1e or ph2e falls),
*                        over the 20 phase ends from 2 us of clocking on (5.0 to 6.0 us)
*   vtrim_err_mv         the same for Vr = vtrimp - vtrimn
*   vcmi_settle_us       the longest of: supply ramp end (1 us) to the last time |vcmi - DC| > 2 mV before the
*                        kick, and each kick to its last time outside 2 mV (DC: the unloaded value)
*   vcmi_off_mv          vcmi - 5/9 vcm (the buffer's offset against the divider's ratio), unloaded
*   power_mw             the bias cell's supply power while the loads run (5.0 to 6.0 us), vdd x mean current
*   ivcm_ua              mean current drawn from vcm's source (the divider and the vtrimp replica), unloaded
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

vsup sup 0 pwl(0 0 1u {vdd})
* the bias cell's own supply meter; the loads' logic has its own
vdd  sup vdd  0
vddl sup vddl 0
ven en0 0 pwl(0 0 1u {vdd})
ren en0 en 100
vcmx vcmx 0 pwl(0 0 1u 0.9)
vicm vcmx vcmm 0
rcm vcmm vcm 100
* vcm's on-chip decoupling at the top level (19.5 pF)
xcvcm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=25.35 l=25.35 m=15 mf=15
xb en vcm vbp vbpc vbnc vbn vref vcmi vtrimp vtrimn vdd 0 bias
* the OTAs' bias lines carry their decoupling in the cell; the three OTAs' gates are not needed here

* ---- kick: 1 pF MIM, far plate stepped +0.5 V at 2 us and back at 2.5 us
vk ks 0 pwl(0 0 2u 0 2.001u 0.5 2.5u 0.5 2.501u 0)
rk ks kp 50
xck vcmi kp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* ---- phases from 3 us: ph1 3.002..3.050 us, ph2 3.052..3.100 us, 100 ns period
vph1  sph1  0 pulse(0 {vdd} 3002n 1n 1n 46n 100n)
vph1b sph1b 0 pulse({vdd} 0 3002n 1n 1n 46n 100n)
vph1e sph1e 0 pulse(0 {vdd} 3002n 1n 1n 45.5n 100n)
vph1eb sph1eb 0 pulse({vdd} 0 3002n 1n 1n 45.5n 100n)
vph2  sph2  0 pulse(0 {vdd} 3052n 1n 1n 46n 100n)
vph2b sph2b 0 pulse({vdd} 0 3052n 1n 1n 46n 100n)
vph2e sph2e 0 pulse(0 {vdd} 3052n 1n 1n 45.5n 100n)
vph2eb sph2eb 0 pulse({vdd} 0 3052n 1n 1n 45.5n 100n)
rph1  sph1  ph1  50
rph1b sph1b ph1b 50
rph1e sph1e ph1e 50
rph1eb sph1eb ph1eb 50
rph2  sph2  ph2  50
rph2b sph2b ph2b 50
rph2e sph2e ph2e 50
rph2eb sph2eb ph2eb 50

* ---- vcmi load: plate groups g1 (8 x 1 pF, reset on ph1e) and g2 (4 x 1 pF, reset on ph2e); the far side
* levels alternate 0.45 / 0.55 V each cycle, changing while the plates are on vcmi
vs1 ss1 0 pulse(0.45 0.55 3025n 1n 1n 99n 200n)
rs1 ss1 s1 50
vs2 ss2 0 pulse(0.45 0.55 3075n 1n 1n 99n 200n)
rs2 ss2 s2 50
xg1 vcmi s1 ph1e ph2e refs_plates m=8
xg2 vcmi s2 ph2e ph1e refs_plates m=4

* ---- trim DAC, code 31 (d5 = 0, d4..d0 = 1), static through 50 ohm
vd5 sd5 0 0
vd4 sd4 0 {vdd}
rd5 sd5 d5 50
rd4 sd4 d4 50
xdac d5 d4 d4 d4 d4 d4 ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb sump sumn vcmi vtrimp vtrimn vddl 0 trimdac
vsum ssum 0 0.5
rsp ssum sump 100
rsn ssum sumn 100

* one plate of 1 pF on the virtual-ground side: reset to vcmi on rst, to the far level on oth
.subckt refs_plates vcmi far rst oth
xc p 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xsr p rst vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xso p oth far 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends refs_plates

.options reltol=1e-4
.tran 0.2n 6u 0 0.2n
.save v(vcmi) v(vtrimp) v(vtrimn) v(vcm) v(vdd) i(vdd) i(vicm)
.control
set num_threads=1
run
let vr = v(vtrimp) - v(vtrimn)
meas tran vcmi_v find v(vcmi) at=2.95u
meas tran vr_v find vr at=2.95u
meas tran vcm_v find v(vcm) at=2.95u
meas tran ibias avg i(vdd) from=5u to=6u
meas tran icm avg i(vicm) from=2.9u to=2.95u
meas tran vdd_v avg v(vdd) from=5u to=6u
let power_mw = ibias*vdd_v*1e3
let ivcm_ua = icm*1e6
let vcmi_off_mv = (vcmi_v - vcm_v*5/9)*1e3
* settling: last time outside +-2 mV of the unloaded DC value in each window
let bad = abs(v(vcmi) - vcmi_v) gt 2m
let t = time
let w0 = (t ge 1u) and (t lt 2u)
let w1 = (t ge 2u) and (t lt 2.5u)
let w2 = (t ge 2.5u) and (t lt 2.95u)
let s0 = (vecmax(bad*w0*t) - 1u)*1e6
let s1 = (vecmax(bad*w1*t) - 2u)*1e6
let s2 = (vecmax(bad*w2*t) - 2.5u)*1e6
let vcmi_settle_us = max(max(s0, s1), s2)
* end-of-phase errors from 5 us: 0.5 ns before ph1e (t = 3.0475 + k*0.1 us) and ph2e (3.0975 + k*0.1 us) fall
let ec = 0
let ev = 0
let k = 0
while k < 10
  let ta = 5.0475u + k*0.1u
  let tb = 5.0975u + k*0.1u
  meas tran ca find v(vcmi) at=$&ta
  meas tran cb find v(vcmi) at=$&tb
  meas tran ra find vr at=$&ta
  meas tran rb find vr at=$&tb
  let ec = max(ec, max(abs(ca - vcmi_v), abs(cb - vcmi_v)))
  let ev = max(ev, max(abs(ra - vr_v), abs(rb - vr_v)))
  let k = k + 1
end
let vcmi_err_mv = ec*1e3
let vtrim_err_mv = ev*1e3
print vcmi_v vr_v vcmi_err_mv vtrim_err_mv vcmi_settle_us s0 s1 s2 vcmi_off_mv power_mw ivcm_ua
.endc
.end
