switches: on-resistance of tgate, nsw and bootsw over their signal ranges, and bootsw's voltage stress
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
vdd vdd 0 {vdd}
vss vss 0 0
* tgate, two copies fed +1 uA and -1 uA, so that Ron = (V(b+) - V(b-)) / 2 uA without offsets
vt ta 0 0.9
xt1 ta tb1 vdd vss vdd vss tgate
xt2 ta tb2 vdd vss vdd vss tgate
it1 0 tb1 1u
it2 tb2 0 1u
* nsw, the same with its gate at vdd
vn na 0 0.5
xn1 na nb1 vdd vss nsw
xn2 na nb2 vdd vss nsw
in1 0 nb1 1u
in2 nb2 0 1u
* bootsw, phases from clkgen with the phases' own loads
vck ckx 0 pulse(0 {vdd} 10n 1.25n 1.25n 48.75n 100n)
rck ckx clk 50
ven enx 0 pwl(0 0 5n 0 6n {vdd})
ren enx en 50
xcg clk en ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb smp vdd vss clkgen
xl1 ph1 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xl2 ph1b vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xl3 ph2 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xl4 ph2b vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xl5 ph1e vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xl6 ph1eb vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xl7 ph2e vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xl8 ph2eb vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xl9 smp vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
* sw_leg: bootsw from the prefilter onto a 1 pF sampling capacitor, with a test current i into vout
.subckt sw_leg lev oth vdd vss ph1 ph1b ph2 ph2b i=2u
* prefilter, 1 kohm of res_high_po as in the prefilter cell and 26 pF of MIM squares
xr lev vi vss sky130_fd_pr__res_high_po w=1.41 l=3.14
xcp vi vss sky130_fd_pr__cap_mim_m3_1 w=25.35 l=25.35 m=10 mf=10
xb vi vo ph1 ph1b vdd vss bootsw
* sampling capacitor, 1 pF, driven through a tgate to the other end of the range in ph2
* The integrator drives this plate elsewhere in ph2, so each closing sees the largest step, and it still settles as
* Ron C is under 1 ns.
xcs vo vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xrs vo oth ph2 ph2b vdd vss tgate
* test current into vo from 250 ns, when the phases run, and a 1 Gohm bench bleed for vo's operating point
ii vss vo pwl(0 0 250n 0 251n {i})
rbl vo oth 1g
.ends sw_leg
* levels 0.65, 0.9 and 1.15 V, each with +2 uA and -2 uA, so that Ron is the difference of the voltages across the
* switch over 4 uA
vb1 lb1 0 0.65
vb2 lb2 0 0.9
vb3 lb3 0 1.15
xb1p lb1 lb3 vdd vss ph1 ph1b ph2 ph2b sw_leg i=2u
xb1m lb1 lb3 vdd vss ph1 ph1b ph2 ph2b sw_leg i=-2u
xb2p lb2 lb1 vdd vss ph1 ph1b ph2 ph2b sw_leg i=2u
xb2m lb2 lb1 vdd vss ph1 ph1b ph2 ph2b sw_leg i=-2u
xb3p lb3 lb1 vdd vss ph1 ph1b ph2 ph2b sw_leg i=2u
xb3m lb3 lb1 vdd vss ph1 ph1b ph2 ph2b sw_leg i=-2u
.save v(tb1) v(tb2) v(nb1) v(nb2) v(ph1) v(ph1b) v(vdd)
+ v(xb1p.vi) v(xb1p.vo) v(xb1m.vi) v(xb1m.vo) v(xb2p.vi) v(xb2p.vo) v(xb2m.vi) v(xb2m.vo)
+ v(xb3p.vi) v(xb3p.vo) v(xb3m.vi) v(xb3m.vo)
+ v(xb1p.xb.g) v(xb1p.xb.t) v(xb1p.xb.b) v(xb1p.xb.xcore.p) v(xb1p.xb.x)
+ v(xb3p.xb.g) v(xb3p.xb.t) v(xb3p.xb.b) v(xb3p.xb.xcore.p) v(xb3p.xb.x)
.control
set num_threads=1
define mx(a, b) ((a) + (b) + abs((a) - (b)))/2
* tgate over 0.65..1.15 V
dc vt 0.65 1.15 0.01
let ront = (v(tb1) - v(tb2))/2u
let ron_tgate_kohm = vecmax(ront)/1e3
let ron_tgate_min_kohm = vecmin(ront)/1e3
* nsw over 0.4..0.6 V
dc vn 0.4 0.6 0.01
let ronn = (v(nb1) - v(nb2))/2u
let ron_nsw_kohm = vecmax(ronn)/1e3
* bootsw over seven clock periods, read 3 ns before the last fall of ph1 near 658 ns
tran 0.05n 665n
meas tran tend when v(ph1)=0.9 fall=last
let tm = tend - 3n
meas tran vi1p find v(xb1p.vi) at=$&tm
meas tran vo1p find v(xb1p.vo) at=$&tm
meas tran vi1m find v(xb1m.vi) at=$&tm
meas tran vo1m find v(xb1m.vo) at=$&tm
meas tran vi2p find v(xb2p.vi) at=$&tm
meas tran vo2p find v(xb2p.vo) at=$&tm
meas tran vi2m find v(xb2m.vi) at=$&tm
meas tran vo2m find v(xb2m.vo) at=$&tm
meas tran vi3p find v(xb3p.vi) at=$&tm
meas tran vo3p find v(xb3p.vo) at=$&tm
meas tran vi3m find v(xb3m.vi) at=$&tm
meas tran vo3m find v(xb3m.vo) at=$&tm
let r1 = ((vo1p - vi1p) - (vo1m - vi1m))/4u
let r2 = ((vo2p - vi2p) - (vo2m - vi2m))/4u
let r3 = ((vo3p - vi3p) - (vo3m - vi3m))/4u
let ron_bootsw_kohm = mx(mx(r1, r2), r3)/1e3
let ron_tgate_kohm = dc1.ron_tgate_kohm
let ron_tgate_min_kohm = dc1.ron_tgate_min_kohm
let ron_nsw_kohm = dc2.ron_nsw_kohm
let ron_max_kohm = mx(mx(ron_tgate_kohm, ron_nsw_kohm), ron_bootsw_kohm)
* vmax_bootsw_v, the largest voltage between two terminals of any device over the run, in the 0.65 V and 1.15 V
* copies. Terminal pairs, body included: ms(vi g vo b) mi(vi g b) mb(b phb vss) mt(vdd g t) mp(t p g) mq(t g p)
* mr(p ph b vss) mg2(g vdd x) mg1(x phb vss) cb(t b)
let vm = 0
foreach k xb1p xb3p
let vi = v({$k}.vi)
let vo = v({$k}.vo)
let g = v({$k}.xb.g)
let t = v({$k}.xb.t)
let b = v({$k}.xb.b)
let p = v({$k}.xb.xcore.p)
let x = v({$k}.xb.x)
let a = v(ph1)
let ab = v(ph1b)
let vd = v(vdd)
let m1 = mx(mx(mx(vecmax(abs(vi-g)), vecmax(abs(vi-vo))), mx(vecmax(abs(vi-b)), vecmax(abs(g-vo)))), mx(vecmax(abs(g-b)), vecmax(abs(vo-b))))
let m2 = mx(mx(vecmax(abs(b-ab)), vecmax(abs(b))), vecmax(abs(ab)))
let m3 = mx(mx(vecmax(abs(vd-g)), vecmax(abs(vd-t))), vecmax(abs(g-t)))
let m4 = mx(mx(vecmax(abs(t-p)), vecmax(abs(p-g))), vecmax(abs(t-g)))
let m5 = mx(mx(mx(vecmax(abs(p-a)), vecmax(abs(p-b))), mx(vecmax(abs(p)), vecmax(abs(a-b)))), mx(vecmax(abs(a)), vecmax(abs(b))))
let m6 = mx(mx(vecmax(abs(g-vd)), vecmax(abs(g-x))), vecmax(abs(vd-x)))
let m7 = mx(mx(vecmax(abs(x-ab)), vecmax(abs(x))), vecmax(abs(t-b)))
let vm = mx(vm, mx(mx(mx(m1, m2), mx(m3, m4)), mx(mx(m5, m6), m7)))
end
let vmax_bootsw_v = vm
echo "ron_tgate_kohm = $&ron_tgate_kohm"
echo "ron_tgate_min_kohm = $&ron_tgate_min_kohm"
echo "ron_nsw_kohm = $&ron_nsw_kohm"
let r1k = r1/1e3
let r2k = r2/1e3
echo "ron_bootsw_065_kohm = $&r1k"
echo "ron_bootsw_090_kohm = $&r2k"
let r3k = r3/1e3
echo "ron_bootsw_115_kohm = $&r3k"
echo "ron_bootsw_kohm = $&ron_bootsw_kohm"
echo "ron_max_kohm = $&ron_max_kohm"
echo "vmax_bootsw_v = $&vmax_bootsw_v"
.endc
.end
