clk_phases: clkgen timing, edges and power at 48 % and 52 % CLK duty
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param duty=0.48
vdd vdd 0 {vdd}
vss vss 0 0
* CLK through 50 ohm, 1.25 ns ramps for 1 ns 10-90 % edges, first rise at 10 ns
vck ckx 0 pulse(0 {vdd} 10n 1.25n 1.25n {duty*100n-1.25n} 100n)
rck ckx clk 50
* en rises at 105 ns, asynchronous to CLK
ven enx 0 pwl(0 0 105n 0 106n {vdd})
ren enx en 50
xdut clk en ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb smp vdd vss clkgen
* loads for the switch gates, 1 pF on the late phases and 0.3 pF on the early ones and smp
xc1 ph1 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc2 ph1b vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc3 ph2 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc4 ph2b vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc5 ph1e vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xc6 ph1eb vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xc7 ph2e vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xc8 ph2eb vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xc9 smp vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
.save v(vdd) v(clk) v(en) v(ph1) v(ph1b) v(ph1e) v(ph1eb) v(ph2) v(ph2b) v(ph2e) v(ph2eb) v(smp) i(vdd)
.control
set num_threads=1
* two-argument max and min
define mx(a, b) ((a) + (b) + abs((a) - (b)))/2
define mn(a, b) ((a) + (b) - abs((a) - (b)))/2
let gmin = 1
let wmin = 1
let emin = 1
let smmin = 1
let swmin = 1
let samin = 1
let edmax = 0
let idmax = 0
let fmin = 1
let pw = 0
foreach dd 0.48 0.52
alterparam duty=$dd
reset
tran 0.05n 620n
let vd = v(vdd)[0]
let vh = vd/2
let vlo = vd*0.1
let vhi = vd*0.9
* the measured cycle, CLK rising at 410 ns (ph1) and falling at 410 ns + duty x 100 ns (ph2)
let tr = 410n
let tf = 410n + $dd*100n
let tn = 510n

* phase edges at vdd/2
* A transmission gate is on only while both its gates are, so a phase and its complement count alike.
let a0 = tr - 5n
let a1 = tf - 5n
let a2 = tn - 5n
meas tran x_ph2_0 when v(ph2)=$&vh fall=1 td=$&a0
meas tran x_ph2b_0 when v(ph2b)=$&vh rise=1 td=$&a0
meas tran x_ph2e_0 when v(ph2e)=$&vh fall=1 td=$&a0
meas tran x_ph2eb_0 when v(ph2eb)=$&vh rise=1 td=$&a0
meas tran x_ph1_1 when v(ph1)=$&vh rise=1 td=$&a0
meas tran x_ph1b_1 when v(ph1b)=$&vh fall=1 td=$&a0
meas tran x_ph1e_1 when v(ph1e)=$&vh rise=1 td=$&a0
meas tran x_ph1eb_1 when v(ph1eb)=$&vh fall=1 td=$&a0
meas tran x_smp_1 when v(smp)=$&vh rise=1 td=$&a0
meas tran x_ph1_2 when v(ph1)=$&vh fall=1 td=$&a1
meas tran x_ph1b_2 when v(ph1b)=$&vh rise=1 td=$&a1
meas tran x_ph1e_2 when v(ph1e)=$&vh fall=1 td=$&a1
meas tran x_ph1eb_2 when v(ph1eb)=$&vh rise=1 td=$&a1
meas tran x_smp_2 when v(smp)=$&vh fall=1 td=$&a1
meas tran x_ph2_3 when v(ph2)=$&vh rise=1 td=$&a1
meas tran x_ph2b_3 when v(ph2b)=$&vh fall=1 td=$&a1
meas tran x_ph2e_3 when v(ph2e)=$&vh rise=1 td=$&a1
meas tran x_ph2eb_3 when v(ph2eb)=$&vh fall=1 td=$&a1
meas tran x_ph2_4 when v(ph2)=$&vh fall=1 td=$&a2
meas tran x_ph2b_4 when v(ph2b)=$&vh rise=1 td=$&a2
meas tran x_ph2e_4 when v(ph2e)=$&vh fall=1 td=$&a2
meas tran x_ph2eb_4 when v(ph2eb)=$&vh rise=1 td=$&a2
let off2 = mx(mx(mx(x_ph2_0, x_ph2b_0), x_ph2e_0), x_ph2eb_0)
let on1 = mx(mx(mx(x_ph1_1, x_ph1b_1), x_ph1e_1), x_ph1eb_1)
let on1f = mn(mn(mn(x_ph1_1, x_ph1b_1), x_ph1e_1), x_ph1eb_1)
let end1 = mn(x_ph1e_2, x_ph1eb_2)
let late1 = mn(x_ph1_2, x_ph1b_2)
let off1 = mx(mx(mx(x_ph1_2, x_ph1b_2), x_ph1e_2), x_ph1eb_2)
let on2 = mx(mx(mx(x_ph2_3, x_ph2b_3), x_ph2e_3), x_ph2eb_3)
let on2f = mn(mn(mn(x_ph2_3, x_ph2b_3), x_ph2e_3), x_ph2eb_3)
let end2 = mn(x_ph2e_4, x_ph2eb_4)
let late2 = mn(x_ph2_4, x_ph2b_4)
* gap, from the last edge that turns one side off to the first that turns the other on
let g12 = on1f - off2
let g21 = on2f - off1
* window, from the later of the early and late turn-on to the early turn-off
let w1 = end1 - on1
let w2 = end2 - on2
* early advance, from the early turn-off to the late one
let e1 = late1 - mx(x_ph1e_2, x_ph1eb_2)
let e2 = late2 - mx(x_ph2e_4, x_ph2eb_4)
* smp margin to ph1e's turn-off, smp width, and smp's rise after ph2's turn-off
let sm = end1 - x_smp_2
let sw = x_smp_2 - x_smp_1
let sa = x_smp_1 - mx(x_ph2_0, x_ph2b_0)
echo "duty $dd: gap12 $&g12 gap21 $&g21 w1 $&w1 w2 $&w2 early $&e1 $&e2 smp_margin $&sm smp_width $&sw smp_after $&sa"
let gmin = mn(mn(gmin, g12), g21)
let wmin = mn(mn(wmin, w1), w2)
let emin = mn(mn(emin, e1), e2)
let smmin = mn(smmin, sm)
let swmin = mn(swmin, sw)
let samin = mn(samin, sa)
* slowest 10-90 % edge of the nine outputs
meas tran r_ph1 trig v(ph1) val=$&vlo rise=1 td=$&a0 targ v(ph1) val=$&vhi rise=1 td=$&a0
meas tran f_ph1 trig v(ph1) val=$&vhi fall=1 td=$&a0 targ v(ph1) val=$&vlo fall=1 td=$&a0
meas tran r_ph1b trig v(ph1b) val=$&vlo rise=1 td=$&a0 targ v(ph1b) val=$&vhi rise=1 td=$&a0
meas tran f_ph1b trig v(ph1b) val=$&vhi fall=1 td=$&a0 targ v(ph1b) val=$&vlo fall=1 td=$&a0
meas tran r_ph1e trig v(ph1e) val=$&vlo rise=1 td=$&a0 targ v(ph1e) val=$&vhi rise=1 td=$&a0
meas tran f_ph1e trig v(ph1e) val=$&vhi fall=1 td=$&a0 targ v(ph1e) val=$&vlo fall=1 td=$&a0
meas tran r_ph1eb trig v(ph1eb) val=$&vlo rise=1 td=$&a0 targ v(ph1eb) val=$&vhi rise=1 td=$&a0
meas tran f_ph1eb trig v(ph1eb) val=$&vhi fall=1 td=$&a0 targ v(ph1eb) val=$&vlo fall=1 td=$&a0
meas tran r_ph2 trig v(ph2) val=$&vlo rise=1 td=$&a0 targ v(ph2) val=$&vhi rise=1 td=$&a0
meas tran f_ph2 trig v(ph2) val=$&vhi fall=1 td=$&a0 targ v(ph2) val=$&vlo fall=1 td=$&a0
meas tran r_ph2b trig v(ph2b) val=$&vlo rise=1 td=$&a0 targ v(ph2b) val=$&vhi rise=1 td=$&a0
meas tran f_ph2b trig v(ph2b) val=$&vhi fall=1 td=$&a0 targ v(ph2b) val=$&vlo fall=1 td=$&a0
meas tran r_ph2e trig v(ph2e) val=$&vlo rise=1 td=$&a0 targ v(ph2e) val=$&vhi rise=1 td=$&a0
meas tran f_ph2e trig v(ph2e) val=$&vhi fall=1 td=$&a0 targ v(ph2e) val=$&vlo fall=1 td=$&a0
meas tran r_ph2eb trig v(ph2eb) val=$&vlo rise=1 td=$&a0 targ v(ph2eb) val=$&vhi rise=1 td=$&a0
meas tran f_ph2eb trig v(ph2eb) val=$&vhi fall=1 td=$&a0 targ v(ph2eb) val=$&vlo fall=1 td=$&a0
meas tran r_smp trig v(smp) val=$&vlo rise=1 td=$&a0 targ v(smp) val=$&vhi rise=1 td=$&a0
meas tran f_smp trig v(smp) val=$&vhi fall=1 td=$&a0 targ v(smp) val=$&vlo fall=1 td=$&a0
let edmax = mx(mx(mx(mx(mx(mx(mx(mx(mx(mx(mx(mx(mx(mx(mx(mx(mx(mx(edmax, r_ph1), f_ph1), r_ph1b), f_ph1b), r_ph1e), f_ph1e), r_ph1eb), f_ph1eb), r_ph2), f_ph2), r_ph2b), f_ph2b), r_ph2e), f_ph2e), r_ph2eb), f_ph2eb), r_smp), f_smp)
* idle level before en rises, near 0 for every phase and smp
meas tran i_ph1 max v(ph1) from=0 to=100n
meas tran i_ph1e max v(ph1e) from=0 to=100n
meas tran i_ph2 max v(ph2) from=0 to=100n
meas tran i_ph2e max v(ph2e) from=0 to=100n
meas tran i_smp max v(smp) from=0 to=100n
meas tran i_ph1b min v(ph1b) from=0 to=100n
meas tran i_ph1eb min v(ph1eb) from=0 to=100n
meas tran i_ph2b min v(ph2b) from=0 to=100n
meas tran i_ph2eb min v(ph2eb) from=0 to=100n
let idmax = mx(mx(mx(mx(mx(mx(mx(mx(mx(idmax, i_ph1), i_ph1e), i_ph2), i_ph2e), i_smp), vd-i_ph1b), vd-i_ph1eb), vd-i_ph2b), vd-i_ph2eb)
* first pulse after en rises, where a runt would show
meas tran s_ph1 when v(ph1)=$&vh rise=1 td=105n
meas tran t_ph1 when v(ph1)=$&vh fall=1 td=105n
meas tran s_ph2 when v(ph2)=$&vh rise=1 td=105n
meas tran t_ph2 when v(ph2)=$&vh fall=1 td=105n
meas tran s_ph1e when v(ph1e)=$&vh rise=1 td=105n
meas tran t_ph1e when v(ph1e)=$&vh fall=1 td=105n
meas tran s_ph2e when v(ph2e)=$&vh rise=1 td=105n
meas tran t_ph2e when v(ph2e)=$&vh fall=1 td=105n
meas tran s_smp when v(smp)=$&vh rise=1 td=105n
meas tran t_smp when v(smp)=$&vh fall=1 td=105n
let fmin = mn(mn(mn(mn(mn(fmin, t_ph1-s_ph1), t_ph2-s_ph2), t_ph1e-s_ph1e), t_ph2e-s_ph2e), t_smp-s_smp)
* power at 48 % duty
if $dd = 0.48
meas tran ivdd avg i(vdd) from=410n to=610n
let pw = -ivdd*vd
end
end
let gap_ns = gmin*1e9
let window_ns = wmin*1e9
let early_ns = emin*1e9
let smp_margin_ns = smmin*1e9
let smp_width_ns = swmin*1e9
let smp_after_ph2_ns = samin*1e9
let edge_ns = edmax*1e9
let power_mw = pw*1e3
let idle_v = idmax
let first_ns = fmin*1e9
echo "gap_ns = $&gap_ns"
echo "window_ns = $&window_ns"
echo "early_ns = $&early_ns"
echo "smp_margin_ns = $&smp_margin_ns"
echo "smp_width_ns = $&smp_width_ns"
echo "smp_after_ph2_ns = $&smp_after_ph2_ns"
echo "edge_ns = $&edge_ns"
echo "power_mw = $&power_mw"
echo "idle_v = $&idle_v"
echo "first_ns = $&first_ns"
.endc
.end
