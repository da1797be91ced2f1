* comparator bench: offset, decision time, sign, kickback and power of the trim comparator

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/comparator.spice

.param sweep=1 vofs=0 vofs_lo=0 vofs_hi=0

* bench_cmpsrc: differential source at common mode cm, the run A ramp or the run B steps about the offset vo
.subckt bench_cmpsrc outp outn cm=0.9 vo=0
Vcm c 0 {cm}
Vrp rp c PWL(0 {-0.012*sweep} 100n {-0.012*sweep} 12.1u {0.012*sweep})
Vrn c rn PWL(0 {-0.012*sweep} 100n {-0.012*sweep} 12.1u {0.012*sweep})
Vsp sp rp PWL(0 {(1-sweep)*(vo-0.001)/2} 70n {(1-sweep)*(vo-0.001)/2} 71n {(1-sweep)*(vo+0.001)/2}
+ 170n {(1-sweep)*(vo+0.001)/2} 171n {(1-sweep)*(vo-0.001)/2} 270n {(1-sweep)*(vo-0.001)/2}
+ 271n {(1-sweep)*(vo+0.0005)/2} 370n {(1-sweep)*(vo+0.0005)/2} 371n {(1-sweep)*(vo-0.0005)/2})
Vsn rn sn PWL(0 {(1-sweep)*(vo-0.001)/2} 70n {(1-sweep)*(vo-0.001)/2} 71n {(1-sweep)*(vo+0.001)/2}
+ 170n {(1-sweep)*(vo+0.001)/2} 171n {(1-sweep)*(vo-0.001)/2} 270n {(1-sweep)*(vo-0.001)/2}
+ 271n {(1-sweep)*(vo+0.0005)/2} 370n {(1-sweep)*(vo+0.0005)/2} 371n {(1-sweep)*(vo-0.0005)/2})
* the OTA's output impedance, then the swap gate's 1 kohm
Rop sp op 50
Ron sn on 50
Rgp op outp 1k
Rgn on outn 1k
.ends bench_cmpsrc

Vdd vdd 0 {vdd}
Vss vss 0 0
* ammeter of the main copy's supply
Vimain vdd vdd_m 0

* strobe through 50 ohm, 45 ns high like the late ph1, and an ammeter on the main copy's strobe input
Vclk clks 0 PULSE(0 {vdd} 20n 1n 1n 44n 100n)
Rclk clks clk 50
Vicl clk clk_m 0

* three copies at 0.9 V (main), 0.65 V and 1.15 V, the ends of the filter output's range
Xs0 ip0 in0 bench_cmpsrc cm=0.9 vo={vofs}
Xs1 ip1 in1 bench_cmpsrc cm=0.65 vo={vofs_lo}
Xs2 ip2 in2 bench_cmpsrc cm=1.15 vo={vofs_hi}

Xc0 ip0 in0 clk_m op0 on0 vdd_m vss comparator
Xc1 ip1 in1 clk op1 on1 vdd vss comparator
Xc2 ip2 in2 clk op2 on2 vdd vss comparator

* estimate: the controller's flip-flop input and wire on each output
Cl0p op0 vss 5f
Cl0n on0 vss 5f
Cl1p op1 vss 5f
Cl1n on1 vss 5f
Cl2p op2 vss 5f
Cl2n on2 vss 5f

.save v(vdd) v(clk) v(op0) v(on0) v(op1) v(on1) v(op2) v(on2) v(ip0) v(in0) v(xs0.op) v(xs0.on)
+ v(ip1) v(in1) v(ip2) v(in2) v(xs0.sp) v(xs0.sn) v(xs1.sp) v(xs1.sn) v(xs2.sp) v(xs2.sn)
+ i(vimain) i(vicl)

.control
set num_threads=1
* run A, offset search by a ramp of 0.4 mV a strobe from -24 to +24 mV
* The offset is half a step below the input at the first strobe that sets outp. The time step is held to 0.2 ns,
* as at 1 ns the latch flipped on a numerical glitch.
tran 1n 12.1u 0 0.2n
let vh = 0.5*v(vdd)[0]
meas tran tf0 when v(op0)=$&vh rise=1 from=150n
meas tran tf1 when v(op1)=$&vh rise=1 from=150n
meas tran tf2 when v(op2)=$&vh rise=1 from=150n
let vd0 = v(xs0.sp) - v(xs0.sn)
let vd1 = v(xs1.sp) - v(xs1.sn)
let vd2 = v(xs2.sp) - v(xs2.sn)
meas tran vf0 find vd0 at=$&tf0
meas tran vf1 find vd1 at=$&tf1
meas tran vf2 find vd2 at=$&tf2
meas tran iavg avg i(vimain) from=120n to=12.02u
* strobe input charge on one rising edge (the driver takes it from vdd once a strobe)
meas tran qclk integ i(vicl) from=919n to=930n
let vos_mv = 1000*vf0 - 0.2
let vos_cm065_mv = 1000*vf1 - 0.2
let vos_cm115_mv = 1000*vf2 - 0.2
let power_uw = 1e6*v(vdd)[0]*(iavg + qclk*10e6)
print vos_mv vos_cm065_mv vos_cm115_mv power_uw
let vo0 = vf0 - 0.0002
let vo1 = vf1 - 0.0002
let vo2 = vf2 - 0.0002
alterparam sweep = 0
alterparam vofs = $&vo0
alterparam vofs_lo = $&vo1
alterparam vofs_hi = $&vo2
reset
* run B, decisions at 1 mV and 0.5 mV beyond each copy's own offset
* The inputs are vos - 1, + 1, - 1, + 0.5 and - 0.5 mV on strobes 0 to 4. The offset is known to the ramp's
* 0.4 mV step, so they sit 1 mV +-0.2 mV from the true threshold. The run keeps its mismatch across alterparam
* and reset.
tran 0.02n 500n
let vh = 0.5*v(vdd)[0]
meas tran tclk1 when v(clk)=$&vh rise=2
meas tran tclk2 when v(clk)=$&vh rise=3
meas tran tclk3 when v(clk)=$&vh rise=4
meas tran td1 when v(op0)=$&vh rise=1 from=100n to=200n
meas tran td2 when v(on0)=$&vh rise=1 from=200n to=300n
meas tran td3 when v(op0)=$&vh rise=1 from=300n to=400n
meas tran tl1 when v(op1)=$&vh rise=1 from=100n to=200n
meas tran tl2 when v(on1)=$&vh rise=1 from=200n to=300n
meas tran th1 when v(op2)=$&vh rise=1 from=100n to=200n
meas tran th2 when v(on2)=$&vh rise=1 from=200n to=300n
meas tran sp find v(op0) at=215n
meas tran sn find v(op0) at=315n
* kick, the largest excursion of an input pin from its source during a strobe, both edges and the evaluating one
let kpv = abs(v(ip0) - v(xs0.op))
let knv = abs(v(in0) - v(xs0.on))
let kdv = abs((v(ip0) - v(xs0.op)) - (v(in0) - v(xs0.on)))
meas tran kp max kpv from=115n to=215n
meas tran kn max knv from=115n to=215n
meas tran kd max kdv from=115n to=215n
meas tran kpe max kpv from=115n to=160n
meas tran kne max knv from=115n to=160n
* decision time from clk's 50 % rise to the latch output's 50 %, the slower sign
let a1 = td1 - tclk1
let a2 = td2 - tclk2
let tdecide_ns = 1e9*((a1 gt a2)*a1 + (a1 le a2)*a2)
let tdecide_05_ns = 1e9*(td3 - tclk3)
let a1 = tl1 - tclk1
let a2 = tl2 - tclk2
let tdecide_cm065_ns = 1e9*((a1 gt a2)*a1 + (a1 le a2)*a2)
let a1 = th1 - tclk1
let a2 = th2 - tclk2
let tdecide_cm115_ns = 1e9*((a1 gt a2)*a1 + (a1 le a2)*a2)
* sign, right when sign_pos1mv is 1 and sign_neg1mv is 0
let sign_pos1mv = sp gt vh
let sign_neg1mv = sn gt vh
let kick_mv = 1000*((kp gt kn)*kp + (kp le kn)*kn)
let kick_diff_mv = 1000*kd
let kick_eval_mv = 1000*((kpe gt kne)*kpe + (kpe le kne)*kne)
print tdecide_ns tdecide_05_ns tdecide_cm065_ns tdecide_cm115_ns sign_pos1mv sign_neg1mv kick_mv kick_eval_mv kick_diff_mv
.endc

.end
