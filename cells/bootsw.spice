* bootsw: bootstrapped NMOS sampling switch, its gate near vin + vdd while ph is high
.subckt bootsw vin vout ph phb vdd vss
xcore vin vout ph phb vdd vss t g b x bootsw_core
* well loads of the drawn switch, which lower the boost
* Areas at 0.12 fF/um^2 (Magic's coefficient for n-well to substrate and p-well to deep n-well), edges at about
* 0.1 fF/um.
* estimate: n-well of mt, mp, mq on t (17 um^2, 25 um of edge) and t's wiring
cw_t t vss 5f
* estimate: g's wiring over that n-well and the deep n-well ring
cw_g g vss 2f
* estimate: isolated p-well of ms and mi on b over the deep n-well (vdd), 26 um^2, 22 um of edge
cw_b b vdd 6f
* estimate: isolated p-well of mg2 on x, 10 um^2, 13 um of edge
cw_x x vdd 3f
.ends bootsw

* bootsw_core: the devices alone, as drawn in integ1, after the bootstrapped switch of Abo and Gray
* The gate of the top-plate switch mp comes from the bottom plate, so that no gate oxide sees more than vdd. No
* terminal pair of any device may exceed vdd + 60 mV, which the switches bench checks.
.subckt bootsw_core vin vout ph phb vdd vss t g b x
* main switch 2/0.15, about 0.5 kohm at ss_cold with Vgs near 0.9 vdd
* ms and mi share an isolated p-well on b. While on, b = vin, so that Ron is flat without body effect.
xms vin g vout b sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bottom plate to vin while on, small as it charges only cb's bottom plate and the well, and slow so that the
* gate does not boost ahead of vout
xmi vin g b b sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bottom plate to vss while off
xmb b phb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* top plate to vdd while off, PMOS wells on t, the highest node
xmt t g vdd t sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* top plate to the gate while on
xmp g p t t sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds mp off while off
xmq p g t t sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pulls p to b while on, so that mp sees t - b = vdd
* lvt so that p follows b up to 1.15 V at ss_cold.
xmr p ph b vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* cascoded gate pull-down
* mg2 keeps mg1's drain below vdd - Vt while g is pumped. Its own isolated p-well is tied to x.
xmg2 g vdd x x sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmg1 x phb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bootstrap capacitor, 150 fF, about ten times the gate node's load
* g rides at about vin + 0.9 vdd. The bottom plate, the larger parasitic, is on b, which is always driven.
xcb t b sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
.ends bootsw_core
