* KORUND-LADDER tgate: lvt transmission gate for signal nodes (0.65 to 1.15 V), unit sized for a 1 pF branch.
* Larger branches use the instance multiplier (x1 a b en enb vdd vss tgate m=2 for 2 pF).
* Target: Ron <= 1 kohm over 0.65..1.15 V at every corner (Ron C <= 1 ns with 1 pF).
* Worst case is ss_cold (1.71 V, -40 C) near 0.9..1.0 V, where both devices have least overdrive:
*   nfet_01v8_lvt L = 0.35: 22 kohm um at 0.9 V (L = 0.35 beats L = 0.15 there, 49 kohm um, from the
*   lvt device's reverse short-channel threshold); 3.5 kohm um at 0.65 V.
*   pfet_01v8_lvt L = 0.35 (its least length): 27 kohm um at 0.9 V, 16 kohm um at 1.0 V, 10 kohm um at 1.15 V.
* Wn = 8 um, Wp = 18 um give about 0.95 kohm at the worst level; smaller widths miss at 0.9..1.0 V.
* Ports: a b (switched terminals), en (NMOS gate), enb (PMOS gate), vdd vss (bodies).
.subckt tgate a b en enb vdd vss
* NMOS half: 2 x 4 um, L = 0.35 (least Ron at mid-range); carries the low end of the range
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS half: 4 x 4.5 um, L = 0.35 (kit minimum for pfet_01v8_lvt); carries 0.9 V and up
xp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35 mult=4 m=4 ad=1.305 as=1.305 pd=9.58 ps=9.58
.ends tgate
