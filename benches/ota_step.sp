* ota_step bench: transfer-phase step of integrator 1, 0.37 V differential, with the CMFB running
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

vdd vdd 0 {vdd}
ven en 0 {vdd}
vcmx vcmx 0 0.9
rcm vcmx vcm 100
xb en vcm vbp vbpc vbnc vbn vref vcmi vtrimp vtrimn vdd 0 bias

* phases at 10 MHz through 100 ohm, ph2 high 0 to 47 ns (the run starts in it, Cs refreshed) and ph1 51 to 97 ns
vph2  p2  0 pulse({vdd} 0 47n 1n 1n 52n 100n)
vph2b p2b 0 pulse(0 {vdd} 47n 1n 1n 52n 100n)
vph1  p1  0 pulse(0 {vdd} 50n 1n 1n 46n 100n)
vph1b p1b 0 pulse({vdd} 0 50n 1n 1n 46n 100n)
rph1  p1  ph1  100
rph1b p1b ph1b 100
rph2  p2  ph2  100
rph2b p2b ph2b 100

* ota, cmfb and bias with integ1's transfer-phase loads a side, kept throughout
xota sp sn op on cm vbp vbpc vbnc vbn vdd 0 ota
xcm op on vcm vref cm ph1 ph1b ph2 ph2b vdd 0 cmfb
* C7 from outn to sp and from outp to sn, negative feedback
c7p on sp 2.70p
c7n op sn 2.70p
* C4 (1.0 pF) with its driven plate, C5 + C6 + DAC (2.1 pF) to vcm
* C4's plates move by -+0.4995 V 1 ns into a ph2 after 20 cycles, which moves 0.185 V x 2.70 pF a side into C7.
c4p sp fp 1.0p
c4n sn fn 1.0p
crp sp vcm 2.1p
crn sn vcm 2.1p
vfp fp0 0 pwl(0 0.9 2001n 0.9 2002n 0.4005)
vfn fn0 0 pwl(0 0.9 2001n 0.9 2002n 1.3995)
rfp fp0 fp 100
rfn fn0 fn 100
* output loads (next stage, estimate)
clp op 0 0.5p
cln on 0 0.5p
* bench-only DC bleeds (tau 0.6 ms)
rbp on sp 10g
rbn op sn 10g
rvp sp vcmi 100meg
rvn sn vcmi 100meg
* CMFB node fed from a resistive CM sense through 10 Gohm (tau about 10 ms, idle in the run)
* Its level is 0.1 V off the switched-capacitor steady state, so that the run starts with the output CM 0.1 V low.
rsp op ocms 10g
rsn on ocms 10g
ecm cmx 0 vol='v(ocms)-v(vcm)+v(vref)+0.1'
rcmx cmx cm 10g

.tran 0.05n 2450n 0 0.05n
.save v(op) v(on) v(vcm) v(cm) v(sp) v(sn)
.control
set num_threads=1
run
let vod = v(op)-v(on)
let ocm = (v(op)+v(on))/2 - v(vcm)
* settling into a 0.1 % band about the output 400 ns after the step
meas tran vod0 avg vod from=1990n to=1997n
meas tran vodf avg vod from=2390n to=2397n
let step_v = vodf - vod0
let thr = abs(step_v)*1e-3
let verr = abs(vod - vodf)
meas tran tlast when verr=thr fall=last from=2001n to=2046n
let settle_ns = (tlast - 2001n)*1e9
* output CM against vcm at the end of ph1 before the step, and its largest excursion in the step
meas tran ocm_end avg ocm from=1990n to=1997n
let ocm_err_mv = ocm_end*1000
meas tran ocm_max max ocm from=2001n to=2097n
meas tran ocm_min min ocm from=2001n to=2097n
let ocm_dev_mv = 1000*max(abs(ocm_max-ocm_end), abs(ocm_min-ocm_end))
* cm_settle_cycles, the clock cycles after which the output CM, sampled at the end of each ph1 on a uniform
* 0.05 ns grid, stays within 2 mV of its final value
print step_v settle_ns ocm_err_mv ocm_dev_mv
linearize v(op) v(on) v(vcm)
let ocml = (v(op)+v(on))/2 - v(vcm)
let kk = 0
let lastbad = -1
while kk < 19
  let idx = kk*2000 + 1920
  if abs(ocml[idx] - tran1.ocm_end) > 2m
    let lastbad = kk
  end
  let kk = kk + 1
end
let cm_settle_cycles = lastbad + 1
print cm_settle_cycles
.endc
.end
