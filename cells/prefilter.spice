* KORUND-LADDER prefilter: first-order differential RC anti-alias filter ahead of the sampling switch.
* The pole keeps input near the 10 MHz clock (and its multiples) from aliasing into the passband:
*   f_p = 1 / (2 pi (2 R) Cd), R = 1 kohm a side (res_high_po), Cd = 26 pF across the outputs -> 3.06 MHz at tt,
*   2.4 to 4.1 MHz over the res and cap corners. Its droop at 100 kHz is 0.005 dB, at 2 MHz it adds 1.5 dB of
*   attenuation. Loading by the sampling capacitor: (R + 100 ohm) C4 fs = 1.1 % of gain (about -0.1 dB).
* Ports: inp inn (macro inputs), outp outn (to the bootstrapped switches), vss (the resistors' substrate).
.subckt prefilter inp inn outp outn vss
* res_high_po W = 1.41 um: 325 ohm/sq body plus a 220 ohm head; L = 3.14 um gives 1.00 kohm at tt. The wide body
* keeps its mismatch (0.5 %/sqrt(W L)) and its 1/f noise small against the filter's own.
xrp inp outp vss sky130_fd_pr__res_high_po w=1.41 l=3.14
xrn inn outn vss sky130_fd_pr__res_high_po w=1.41 l=3.14
* Cd = 26 pF differential as two 13 pF MIMs with their top plates on opposite sides, so that each output sees the
* same bottom-plate parasitic; each is ten 25.35 um squares (the MIM generator stops at 30 um):
* 10 x 2 fF/um^2 x (25.35 + 0.15)^2 = 13.0 pF.
xcda outp outn sky130_fd_pr__cap_mim_m3_1 w=25.35 l=25.35 m=10 mf=10
xcdb outn outp sky130_fd_pr__cap_mim_m3_1 w=25.35 l=25.35 m=10 mf=10
* estimate: metal3 bottom plate of 6500 um^2 to substrate, about 0.04 fF/um^2, half on each side, plus wiring
cw_outp outp vss 0.15p
* estimate: as above
cw_outn outn vss 0.15p
.ends prefilter
