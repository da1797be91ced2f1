* nsw: NMOS switch for the virtual-ground nodes (vcmi = 0.5 V +/- 0.1 V), sized for a 1 pF branch
* Ron must stay under 1 kohm over 0.4 to 0.6 V at every corner. The worst is ss_hot at 0.6 V, where nfet_01v8_lvt
* at L = 0.15 gives 2.6 kohm um (1.8 at ss_cold, 1.4 at tt, 0.8 at ff_cold). lvt at least length gives the least
* gate area, so the least clock load and injected charge, where the regular nfet would need 4 um. Off leakage is no
* concern at these small drain voltages.
* Ports: a b (switched terminals), en (gate, an early phase), vss (body).
.subckt nsw a b en vss
* W = 3 um, L = 0.15: 0.86 kohm at ss_hot, 0.6 V
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends nsw
