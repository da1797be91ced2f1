* prefilter: first-order differential RC anti-alias filter ahead of the sampling switches
.subckt prefilter inp inn outp outn vss
* R = 1 kohm a side, res_high_po 1.41 um wide, 325 ohm/sq and a 220 ohm head, L = 3.14 for 1.00 kohm at tt
* The pole 1 / (2 pi 2 R Cd), 3.06 MHz at tt and 2.4 to 4.1 MHz over the res and cap corners, keeps input near the
* 10 MHz clock and its multiples out of the passband. It droops 0.005 dB at 100 kHz and adds 1.5 dB at 2 MHz. The
* sampling capacitor's load, (R + 100 ohm) C4 fs, costs 1.1 % of gain. The wide body keeps the resistor's mismatch
* (0.5 %/sqrt(W L)) and its 1/f noise small against the filter's own.
xrp inp outp vss sky130_fd_pr__res_high_po w=1.41 l=3.14
xrn inn outn vss sky130_fd_pr__res_high_po w=1.41 l=3.14
* Cd = 26 pF as two 13 pF MIMs with their top plates on opposite sides, so that each output sees the same
* bottom-plate parasitic
* Each is ten 25.35 um squares, as the MIM generator stops at 30 um.
xcda outp outn sky130_fd_pr__cap_mim_m3_1 w=25.35 l=25.35 m=10 mf=10
xcdb outn outp sky130_fd_pr__cap_mim_m3_1 w=25.35 l=25.35 m=10 mf=10
* estimate: metal3 bottom plate of 6500 um^2 to substrate, about 0.04 fF/um^2, half on each side, plus wiring
cw_outp outp vss 0.15p
* estimate: as above
cw_outn outn vss 0.15p
.ends prefilter
