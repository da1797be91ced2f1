* KORUND-LADDER bootsw: bootstrapped NMOS sampling switch for the filter input (after the 1 kohm / 26 pF
* prefilter) onto a 1 pF sampling capacitor. Conducts while ph is high; its gate is held near vin + vdd.
*
* Operation (after the classic bootstrapped switch of Abo and Gray, with the gate of the top-plate switch
* taken from the bottom plate so that no gate oxide sees more than vdd):
*   ph low:  mb pulls the bottom plate b to vss, mt charges the top plate t to vdd (cb holds vdd),
*            mg1/mg2 hold the gate g at vss, mq holds p at t so that mp is off.
*   ph high: mr pulls p down to b, mp connects t to g, g rises, mi connects b to vin, so t and g ride at
*            vin + vdd * cb / (cb + Cg) (about vin + 0.9 vdd).
* Voltage limits (no terminal pair of any device above vdd + 60 mV, checked in the switches bench):
*   - ms and mi sit in one isolated p-well (deep n-well, tied to vdd in the layout) whose body is b: while on,
*     b = vin, so gate to body is about vdd and the switch has no body effect (flat Ron over the range);
*     while off, b = vss. mg2 sits in its own isolated p-well tied to its source x, which rises no higher
*     than vdd - Vt while g is pumped. The PMOS wells (mt, mp, mq) are tied to t, the highest node.
*   - p follows b through mr (lvt, gate at vdd), so mp's gate-source voltage is t - b = vdd.
* Ports: vin vout (switched), ph phb (the sampling phase and its complement), vdd vss.
.subckt bootsw vin vout ph phb vdd vss
xcore vin vout ph phb vdd vss t g b x bootsw_core
* Well loads of the drawn switch (integ1's layout): they lower the boost. Area at 0.12 fF/um^2 (Magic's
* coefficient for n-well to substrate and p-well to deep n-well) and the sidewalls at about 0.1 fF/um.
* estimate: n-well of mt, mp, mq on t (17 um^2, 25 um of edge) and t's wiring
cw_t t vss 5f
* estimate: g's wiring over that n-well and the deep n-well ring
cw_g g vss 2f
* estimate: isolated p-well of ms and mi on b over the deep n-well (vdd), 26 um^2, 22 um of edge
cw_b b vdd 6f
* estimate: isolated p-well of mg2 on x, 10 um^2, 13 um of edge
cw_x x vdd 3f
.ends bootsw

* bootsw_core: the devices alone, as drawn in integ1; the boosted nodes and the isolated wells are brought out for
* the wrapper's well loads (the switches bench uses bootsw)
.subckt bootsw_core vin vout ph phb vdd vss t g b x
* main switch: W = 2 um, L = 0.15 with Vgs about 0.9 vdd and no body effect: about 0.5 kohm at ss_cold
xms vin g vout b sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bottom plate to vin while on (charges only cb's bottom plate and the well)
xmi vin g b b sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bottom plate to vss while off
xmb b phb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* top plate to vdd while off (g = 0 turns it on; g = t turns it off)
xmt t g vdd t sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* top plate to the gate while on
xmp g p t t sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds mp off while off (p = t)
xmq p g t t sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pulls p to b while on; lvt so that p follows b up to 1.15 V at ss_cold (keeps t - p near vdd)
xmr p ph b vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gate pull-down, cascoded: mg2 (gate at vdd) keeps mg1's drain below vdd - Vt while g is pumped
xmg2 g vdd x x sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmg1 x phb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bootstrap capacitor: 150 fF = 2 fF/um^2 (8.5 + 0.15)^2, about ten times the gate node's load; its bottom
* plate (the larger parasitic) on b, which is always driven (vin or vss)
xcb t b sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
.ends bootsw_core
