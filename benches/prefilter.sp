* prefilter bench: resistance a side, the pole with the benches' 100 ohm source, and the capacitance it implies
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8

* pole, 1 V differential through 100 ohm a side, outputs open as with the sampling switch off
vip ip 0 dc 0.9 ac 0.5
vin in 0 dc 0.9 ac -0.5
rsp ip inp 100
rsn in inn 100
xpf inp inn outp outn 0 prefilter

* resistance, 0.1 V across the two sides in parallel, about vdd/2
vra ra 0 {vdd*0.95/1.8}
vrb rb 0 {vdd*0.85/1.8}
xpr ra rb rb ra 0 prefilter

.control
op
let r_ohm = 2 * (v(ra) - v(rb)) / (-i(vra))
set r_val = $&r_ohm
print r_ohm
ac dec 200 100k 20meg
let h = mag(v(outp) - v(outn))
meas ac pole_hz when h=0.707106781 fall=1
let pole_mhz = pole_hz / 1e6
let c_pf = 1e12 / (2 * pi * 2 * ($r_val + 100) * pole_hz)
print pole_mhz c_pf
.endc
.end
