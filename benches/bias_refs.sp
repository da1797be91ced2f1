* bias_refs bench: the bias cell's vcmi, vtrimp and vtrimn under the filter's switched loads
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* supply, en and vcm ramp together over 1 us, as in the startup bench
vsup sup 0 pwl(0 0 1u {vdd})
* the bias cell's own supply meter, apart from the loads' logic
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
* The OTAs' gates are left out, since the bias lines carry their decoupling in the cell.

* kick into vcmi, +0.5 pC at 2 us and -0.5 pC at 2.5 us, clocks still stopped
vk ks 0 pwl(0 0 2u 0 2.001u 0.5 2.5u 0.5 2.501u 0)
rk ks kp 50
xck vcmi kp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* phases from 3 us through 50 ohm, the early ones falling 0.5 ns before the late ones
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

* vcmi load, 8 plates of 1 pF reset on ph1e (integrators 1 and 3) and 4 on ph2e (integrator 2)
* The far side alternates between 0.45 and 0.55 V each cycle, so each reset edge brings +-0.4 pC (ph1e) or
* +-0.2 pC (ph2e) besides the switches' own injection.
vs1 ss1 0 pulse(0.45 0.55 3025n 1n 1n 99n 200n)
rs1 ss1 s1 50
vs2 ss2 0 pulse(0.45 0.55 3075n 1n 1n 99n 200n)
rs2 ss2 s2 50
xg1 vcmi s1 ph1e ph2e refs_plates m=8
xg2 vcmi s2 ph2e ph1e refs_plates m=4

* trim DAC at code 31, where every unit moves and the draw is largest
* Its summing nodes sit at 0.5 V through 100 ohm in place of integrator 1's virtual ground.
vd5 sd5 0 0
vd4 sd4 0 {vdd}
rd5 sd5 d5 50
rd4 sd4 d4 50
xdac d5 d4 d4 d4 d4 d4 ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb sump sumn vcmi vtrimp vtrimn vddl 0 trimdac
vsum ssum 0 0.5
rsp ssum sump 100
rsn ssum sumn 100

* refs_plates: a 1 pF plate reset to vcmi on rst and to the far level on oth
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
* unloaded values at 2.95 us
meas tran vcmi_v find v(vcmi) at=2.95u
meas tran vr_v find vr at=2.95u
meas tran vcm_v find v(vcm) at=2.95u
* bias cell's power while the loads run, and vcm's current unloaded
meas tran ibias avg i(vdd) from=5u to=6u
meas tran icm avg i(vicm) from=2.9u to=2.95u
meas tran vdd_v avg v(vdd) from=5u to=6u
let power_mw = ibias*vdd_v*1e3
let ivcm_ua = icm*1e6
let vcmi_off_mv = (vcmi_v - vcm_v*5/9)*1e3
* settling, the last time outside 2 mV of the unloaded value after the ramp and after each kick
let bad = abs(v(vcmi) - vcmi_v) gt 2m
let t = time
let w0 = (t ge 1u) and (t lt 2u)
let w1 = (t ge 2u) and (t lt 2.5u)
let w2 = (t ge 2.5u) and (t lt 2.95u)
let s0 = (vecmax(bad*w0*t) - 1u)*1e6
let s1 = (vecmax(bad*w1*t) - 2u)*1e6
let s2 = (vecmax(bad*w2*t) - 2.5u)*1e6
let vcmi_settle_us = max(max(s0, s1), s2)
* errors at the ends of the phases from 5 us, 0.5 ns before ph1e and ph2e fall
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
