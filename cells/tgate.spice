* tgate: lvt transmission gate for signal nodes (0.65 to 1.15 V), sized for a 1 pF branch
.subckt tgate a b en enb vdd vss
* NMOS half 2 x 4 um at L = 0.35, carries the low end of the range
* Ron must stay under 1 kohm (Ron C under 1 ns with 1 pF) at every corner, worst at ss_cold near 0.9 to 1.0 V where
* both halves have the least overdrive. There L = 0.35 gives 22 kohm um against 49 at L = 0.15, because of the lvt
* device's reverse short-channel threshold, and 3.5 kohm um at 0.65 V.
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS half 4 x 4.5 um at L = 0.35, the kit's least for pfet_01v8_lvt, carries 0.9 V and up
* 27 kohm um at 0.9 V, 16 at 1.0 V and 10 at 1.15 V (ss_cold). With the NMOS half it gives about 0.95 kohm at the
* worst level, and smaller widths miss at 0.9 to 1.0 V.
xp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35 mult=4 m=4 ad=1.305 as=1.305 pd=9.58 ps=9.58
.ends tgate
