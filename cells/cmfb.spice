* cmfb: switched-capacitor common-mode feedback of KORUND-LADDER (one per OTA)
*
* Ports: outp outn vcm vref cmfb ph1 ph1b ph2 ph2b vdd vss
*   outp outn  OTA outputs (0.65 to 1.15 V)
*   vcm        wanted output common mode (0.9 V)
*   vref       the bias cell's CMFB reference: the gate voltage at which the OTA's PMOS output sources
*              carry their design current (replica of one OTA half); about 0.5 to 0.7 V over corners
*   cmfb       drives the OTA's cmfb gate (PMOS output sources); touches only capacitors and gates
*   ph1 ph1b   connect phase: each Cs sits between its output and cmfb, beside Cc
*   ph2 ph2b   refresh phase: each Cs is charged to vcm - vref
* Function: cmfb = vref + (outp + outn)/2 - vcm once Cc has taken the charge of Cs (a factor of
* Cc/(Cc + Cs) = 1/3 of the error left per clock cycle), so at cmfb = vref the output sits at vcm.
* A rise of the outputs raises cmfb and cuts the PMOS sources: negative feedback without inversion.
* The cell works whatever the integrator's phases are; in integ1 and integ3 (transfer on ph2) Cs is on the
* outputs in the hold phase, where the extra 120 fF a side slows the faster (hold) loop a little.
* Loads on each output: Cc 59 fF always, Cs 120 fF in ph1 (against C7 = 2.70 pF: 2.2% and 4.4%).
*
.subckt cmfb outp outn vcm vref cmfb ph1 ph1b ph2 ph2b vdd vss
xcore outp outn vcm vref cmfb ph1 ph1b ph2 ph2b vdd vss cmfb_core
* estimate: cmfb net across the OTA and the two capacitor pairs
cw_cm cmfb vss 5f
.ends cmfb

* cmfb_core: the devices alone, as drawn in integ1 (undrawn integ2 and integ3 use cmfb)
.subckt cmfb_core outp outn vcm vref cmfb ph1 ph1b ph2 ph2b vdd vss
* Cc: continuous sense capacitors, top plate on the high-impedance cmfb node
* Cc = 59 fF a side (2.2% of C7)
xccp cmfb outp sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xccn cmfb outn sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
* Cs = 120 fF, twice Cc: a common-mode error falls to Cc/(Cc + Cs) = 1/3 each cycle, 0.4% after 5 cycles
xcsp tp bp sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
xcsn tn bn sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
* ph1: Cs across output and cmfb
xs1 bp outp ph1 ph1b vdd vss cmfb_tg
xs2 tp cmfb ph1 ph1b vdd vss cmfb_tg
xs3 bn outn ph1 ph1b vdd vss cmfb_tg
xs4 tn cmfb ph1 ph1b vdd vss cmfb_tg
* ph2: Cs to vcm - vref
xs5 bp vcm  ph2 ph2b vdd vss cmfb_tg
xs6 tp vref ph2 ph2b vdd vss cmfb_tg
xs7 bn vcm  ph2 ph2b vdd vss cmfb_tg
xs8 tn vref ph2 ph2b vdd vss cmfb_tg
.ends cmfb_core

* cmfb_tg: lvt transmission gate, nodes 0.5 to 1.15 V; Ron < 5 kohm at ss_cold (tau < 0.4 ns with Cs),
* minimum sizes for the least charge injection (the two halves cancel in part)
.subckt cmfb_tg a b en enb vdd vss
xn a en  b vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends cmfb_tg
