* ota_ac bench: open-loop gain, gm and loop phase margins of the OTA with its switched-capacitor CMFB
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

vdd vdd 0 {vdd}
ven en 0 {vdd}
vcmx vcmx 0 0.9
rcm vcmx vcm 100
xb en vcm vbp vbpc vbnc vbn vref vcmi vtrimp vtrimn vdd 0 bias
* frozen CMFB phases, state A (ph1 high) and state B (ph2 high), through 100 ohm
va1 a1 0 {vdd}
va2 a1b 0 0
vb1 b2 0 {vdd}
vb2 b2b 0 0
rpa1 a1 pa1 100
rpa2 a1b pa1b 100
rpb1 b2 pb2 100
rpb2 b2b pb2b 100
* state A drives ph1 from pa1 with ph2 low, state B ph2 from pb2 with ph1 low
vlo lo 0 0
vhi hi 0 {vdd}

* loopdut: one OTA with its CMFB, C7, loads and a loop probe
.subckt loopdut vcm vref vcmi vbp vbpc vbnc vbn ph1 ph1b ph2 ph2b vdd cin=1p cout=1p
xota sp sn xp xn cm vbp vbpc vbnc vbn vdd 0 ota
xcm yp yn vcm vref cm ph1 ph1b ph2 ph2b vdd 0 cmfb
* Tian probe between the OTA's pins (x) and all that they drive (y), series sources and shunt currents
vtp yp xp dc 0 ac 0
vtn yn xn dc 0 ac 0
itp 0 xp dc 0 ac 0
itn 0 xn dc 0 ac 0
* feedback capacitor C7, input and output loads (estimates of integ1)
c7p yn sp 2.70p
c7n yp sn 2.70p
cip sp 0 {cin}
cin sn 0 {cin}
cop yp 0 {cout}
con yn 0 {cout}
* bench-only DC bleeds, with corners below 1 kHz
* The summing nodes bleed to vcmi in place of the reset switches, and the CMFB node is fed through 10 Mohm from a
* resistive sense of its own law, vref + v(out,cm) - vcm.
rbp yn sp 10g
rbn yp sn 10g
rvp sp vcmi 100meg
rvn sn vcmi 100meg
rsp yp ocm 10g
rsn yn ocm 10g
ecm cmx 0 vol='v(ocm)-v(vcm)+v(vref)'
rcmx cmx cm 10meg
.ends loopdut
* The OTA's outp feeds back to inn (sn) and outn to inp (sp), which is negative feedback.

* transfer phase, C7 with 3.1 pF at the input (C4, C5, C6 and the DAC) and 0.5 pF at the output
* xt1 has Cs refreshing (ph2 high, as in integ1 and integ3), xt2 Cs across (ph1 high, integ2's transfer phase).
xt1 vcm vref vcmi vbp vbpc vbnc vbn lo hi pb2 pb2b vdd loopdut cin=3.1p cout=0.5p
xt2 vcm vref vcmi vbp vbpc vbnc vbn pa1 pa1b lo hi vdd loopdut cin=3.1p cout=0.5p
* hold phase, C7 with 0.3 pF at the input and 0.7 pF at the output for the next stage's sampling
* xh1 has Cs across (ph1 high, as in integ1 and integ3), xh2 Cs refreshing.
xh1 vcm vref vcmi vbp vbpc vbnc vbn pa1 pa1b lo hi vdd loopdut cin=0.3p cout=0.7p
xh2 vcm vref vcmi vbp vbpc vbnc vbn lo hi pb2 pb2b vdd loopdut cin=0.3p cout=0.7p

* open loop, vid split about 0.5 V through 100 ohm a side, hold-phase load, CMFB frozen in state A
vicm icm 0 0.5
vid vid 0 dc 0 ac 1
eip oip0 icm vol='v(vid)/2'
ein oin0 icm vol='-v(vid)/2'
rip oip0 oip 100
rin oin0 oin 100
xol oip oin olp oln olcm vbp vbpc vbnc vbn vdd 0 ota
xolc olp oln vcm vref olcm pa1 pa1b lo hi vdd 0 cmfb
col1 olp 0 0.7p
col2 oln 0 0.7p
rol1 olp olocm 10g
rol2 oln olocm 10g
eolcm olx 0 vol='v(olocm)-v(vcm)+v(vref)'
rolx olx olcm 10meg
* transconductance from the short-circuit currents, outputs held at 0.9 V
xgm oip oin gp gn gcm vbp vbpc vbnc vbn vdd 0 ota
vgp gp vcmx 0
vgn gn vcmx 0
rgc1 vdd gcm 1meg
* gcm held at vref through 1 kohm, as no CM loop is needed with the outputs held
egc gcx 0 vol='v(vref)'
rgc2 gcx gcm 1k

.control
set num_threads=1
save all
op
* DC levels of the summing nodes and outputs
let vsum_t1 = (v(xt1.sp)+v(xt1.sn))/2
let vout_t1 = (v(xt1.yp)+v(xt1.yn))/2
let vsum_h1 = (v(xh1.sp)+v(xh1.sn))/2
let vout_h1 = (v(xh1.yp)+v(xh1.yn))/2
let vout_ol = (v(olp)+v(oln))/2
let vod_ol_mv = 1000*(v(olp)-v(oln))
let vcmi_v = v(vcmi)
let vref_v = v(vref)
let vtrimp_v = v(vtrimp)
let vtrimn_v = v(vtrimn)
* tail headroom of the open-loop copy, inputs at 0.5 V
let tail_vsd_v = v(vdd) - v(xol.tail)
* gm of one input transistor, tail and supply current of one OTA, power
let gm_ms = 1000*@m.xol.xm1.msky130_fd_pr__pfet_01v8_lvt[gm]
let itail_ua = 1e6*abs(@m.xol.xmt.msky130_fd_pr__pfet_01v8[id])
let iota_ua = itail_ua + 1e6*abs(@m.xol.xmp1.msky130_fd_pr__pfet_01v8[id]) + 1e6*abs(@m.xol.xmp2.msky130_fd_pr__pfet_01v8[id])
let pota_mw = iota_ua*1e-3*v(vdd)
print vsum_t1 vout_t1 vsum_h1 vout_h1 vout_ol vod_ol_mv vcmi_v vtrimp_v vtrimn_v vref_v tail_vsd_v gm_ms itail_ua iota_ua pota_mw

* open-loop gain at 10 Hz and transconductance
ac dec 10 10 100
let a0 = db(v(olp)-v(oln))
* effective transconductance with the outputs held, the pair's gm less the current lost at the cascode sources
let gmd = i(vgp)-i(vgn)
meas ac a0_db find a0 at=10
let gmm = 1000*abs(gmd)
meas ac gm_eff_ms find gmm at=10

* gain at the swing ends, the slope at vod = +-0.5 V
dc vid -3m 3m 5u
let vodx = v(olp)-v(oln)
let gslope = deriv(vodx)
meas dc a_hi find gslope when vodx=0.5
meas dc a_lo find gslope when vodx=-0.5
let a_swing_db = db(min(abs(a_hi), abs(a_lo)))
print a_swing_db

* four AC runs, DM voltage, DM current, CM voltage and CM current injection
foreach d t1 t2 h1 h2
  alter @v.x{$d}.vtp[acmag] = 0.5
  alter @v.x{$d}.vtn[acmag] = 0.5
  alter @v.x{$d}.vtn[acphase] = 180
end
ac dec 40 1e4 1e10
foreach d t1 t2 h1 h2
  alter @v.x{$d}.vtp[acmag] = 0
  alter @v.x{$d}.vtn[acmag] = 0
  alter @i.x{$d}.itp[acmag] = 0.5
  alter @i.x{$d}.itn[acmag] = 0.5
  alter @i.x{$d}.itn[acphase] = 180
end
ac dec 40 1e4 1e10
foreach d t1 t2 h1 h2
  alter @i.x{$d}.itp[acmag] = 0
  alter @i.x{$d}.itn[acmag] = 0
  alter @v.x{$d}.vtp[acmag] = 0.5
  alter @v.x{$d}.vtn[acmag] = 0.5
  alter @v.x{$d}.vtn[acphase] = 0
end
ac dec 40 1e4 1e10
foreach d t1 t2 h1 h2
  alter @v.x{$d}.vtp[acmag] = 0
  alter @v.x{$d}.vtn[acmag] = 0
  alter @i.x{$d}.itp[acmag] = 0.5
  alter @i.x{$d}.itn[acmag] = 0.5
  alter @i.x{$d}.itn[acphase] = 0
end
ac dec 40 1e4 1e10
* plots: ac2 = DM V, ac3 = DM I, ac4 = CM V, ac5 = CM I (ac1 is the open-loop run)
* T = (Tv Ti - 1)/(Tv + Ti + 2) with Tv = -v(x)/v(y) and Ti = i(into the OTA)/i(into the network)
foreach d t1 t2 h1 h2
  let tvd = -(ac2.v(x{$d}.xp)-ac2.v(x{$d}.xn))/(ac2.v(x{$d}.yp)-ac2.v(x{$d}.yn))
  let inet = -(ac3.i(v.x{$d}.vtp)-ac3.i(v.x{$d}.vtn))
  let tid = (1-inet)/inet
  let t_$d = (tvd*tid-1)/(tvd+tid+2)
  let tvc = -(ac4.v(x{$d}.xp)+ac4.v(x{$d}.xn))/(ac4.v(x{$d}.yp)+ac4.v(x{$d}.yn))
  let inetc = -(ac5.i(v.x{$d}.vtp)+ac5.i(v.x{$d}.vtn))
  let tic = (1-inetc)/inetc
  let tc_$d = (tvc*tic-1)/(tvc+tic+2)
  let mag_$d = db(t_$d)
  let ph_$d = 180/pi*cph(t_$d)
  let magc_$d = db(tc_$d)
  let phc_$d = 180/pi*cph(tc_$d)
  meas ac fu_$d when mag_$d=0 fall=1
  meas ac phu_$d find ph_$d when mag_$d=0 fall=1
  let pm_$d = 180 + phu_$d
  meas ac fuc_$d when magc_$d=0 fall=1
  meas ac phuc_$d find phc_$d when magc_$d=0 fall=1
  let pmc_$d = 180 + phuc_$d
  let fu_mhz_$d = fu_$d/1e6
  let fuc_mhz_$d = fuc_$d/1e6
  print pm_$d fu_mhz_$d pmc_$d fuc_mhz_$d
end
* least margins over both CMFB states, and the transfer phase's time constant 1/(2 pi fu)
let pm_transfer_deg = min(pm_t1, pm_t2)
let pm_hold_deg = min(pm_h1, pm_h2)
let pm_cm_deg = min(min(pmc_t1, pmc_t2), min(pmc_h1, pmc_h2))
let tau_transfer_ns = 1e9/(2*pi*min(fu_t1, fu_t2))
print pm_transfer_deg pm_hold_deg pm_cm_deg tau_transfer_ns
.endc
.end
