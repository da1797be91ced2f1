* cmfb: switched-capacitor common-mode feedback, one for each OTA
.subckt cmfb outp outn vcm vref cmfb ph1 ph1b ph2 ph2b vdd vss
xcore outp outn vcm vref cmfb ph1 ph1b ph2 ph2b vdd vss cmfb_core
* estimate: cmfb net across the OTA and the two capacitor pairs
cw_cm cmfb vss 5f
.ends cmfb

* cmfb_core: the devices alone, as drawn in integ1 (undrawn integ2 and integ3 use cmfb)
* Once Cc has taken Cs's charge, cmfb = vref + (outp + outn)/2 - vcm, so the outputs sit at vcm when cmfb = vref.
* A rise of the outputs raises cmfb and cuts the PMOS sources, which is negative feedback without an inversion.
.subckt cmfb_core outp outn vcm vref cmfb ph1 ph1b ph2 ph2b vdd vss
* sense capacitors Cc, 59 fF a side (2.2 % of C7), top plate on the high-impedance cmfb node
xccp cmfb outp sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xccn cmfb outn sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
* Cs = 120 fF, twice Cc, leaves 1/3 of a common-mode error each cycle (0.4 % after 5 cycles)
xcsp tp bp sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
xcsn tn bn sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
* ph1, Cs across output and cmfb
* In integ1 and integ3, which transfer on ph2, this is the hold phase, where Cs adds 4.4 % of C7 to the outputs and
* slows the faster loop a little.
xs1 bp outp ph1 ph1b vdd vss cmfb_tg
xs2 tp cmfb ph1 ph1b vdd vss cmfb_tg
xs3 bn outn ph1 ph1b vdd vss cmfb_tg
xs4 tn cmfb ph1 ph1b vdd vss cmfb_tg
* ph2, Cs charged to vcm - vref
xs5 bp vcm  ph2 ph2b vdd vss cmfb_tg
xs6 tp vref ph2 ph2b vdd vss cmfb_tg
xs7 bn vcm  ph2 ph2b vdd vss cmfb_tg
xs8 tn vref ph2 ph2b vdd vss cmfb_tg
.ends cmfb_core

* cmfb_tg: lvt transmission gate for nodes at 0.5 to 1.15 V
* Minimum sizes for the least charge injection, which the two halves cancel in part. Ron stays under 5 kohm at
* ss_cold (tau under 0.4 ns with Cs).
.subckt cmfb_tg a b en enb vdd vss
xn a en  b vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends cmfb_tg
