# How the cells and benches are written

This page fixes the forms that every cell, bench and script of KORUND-LADDER keeps to, so that the blocks fit
together and the sign-off command (`signoff`) reads them.

## Cells

- One block a file: `cells/NAME.spice` holds `.subckt NAME ports ...` and `.ends NAME`. Helper subcircuits
  that only this block uses live in the same file and carry the block's name as a prefix (`clkgen_inv`), so that
  two files never define the same name.
- Kit devices only, from the combined library of `$PDK_ROOT/sky130A/libs.tech/combined` (W and L in um):
  `sky130_fd_pr__nfet_01v8`, `__pfet_01v8`, `__nfet_01v8_lvt` (L >= 0.15, W >= 0.42), `__pfet_01v8_lvt`
  (L >= 0.35), `__cap_mim_m3_1` (top plate `c0` first, W and L in um, C = 2 fF/um^2 x (W + 0.15)(L + 0.15)),
  `__res_high_po` (`r0 r1 b`, W and L in um, 325 ohm/sq; use W = 0.35, 0.69, 1.41, 2.85 or 5.73). No ideal
  source, switch, controlled source or behavioural element inside a cell.
- Every MOS carries its junction areas from its width and the kit's 0.29 um diffusion length, with nf = 1:
  `ad = as = 0.29*W`, `pd = ps = 2*(W + 0.29)`. A wide device is several instances or `m`; copies made with `m`
  share one mismatch draw, so devices that must mismatch independently (pair halves, mirror sides, comparator
  inputs) are separate instances.
- Estimated wire loads are plain capacitors named `cw_*` to `vss`, each marked `* estimate` on the line above, so
  that they can leave the block once it is drawn.
- Each device has its reason beside it in a short comment: what its size buys (gm, Ron, headroom, matching).
- Supplies are the ports `vdd` and `vss`, always last, in that order.
- Clock phases, all rail-to-rail from `clkgen`: `ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb` (`b` is the complement,
  `e` the early phase, which falls about one gate delay before the late one). Integrators 1 and 3 transfer on
  ph2, integrator 2 on ph1. Switches on the virtual-ground side (OTA inputs) run on the early phases.

## System levels

| net | level | where it comes from |
|---|---|---|
| vdd | 1.71 to 1.89 V | supply |
| vcm | 0.9 V | input of the macro (the ADC's reference), driven through 100 ohm, decoupled on chip |
| vcmi | 0.5 V (5/9 of vcm) | OTA input common mode, from `bias`: a buffer held on a res_high_po divider tap of vcm |
| vtrimp, vtrimn | vcm and vcm/2 (Vr = 0.45 V) | trim references, from `bias`: buffered taps of the same divider |
| signal nodes | vcm +/- 0.25 V per side | filter inputs, V1, V2, V3 |

## Benches and runs

- A bench is a plain ngspice deck in `benches/` with a title line. It may load the kit with
  `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt` so that it also runs by hand; `signoff` drops that
  line and supplies the corner. Supplies are `{vdd}`. One thread (`set num_threads=1`), `.save` only what is read.
- Figures are printed as `name = number` in the unit that the limits file names.
- Signals enter through a real source impedance with real edges; each block is loaded by its next stage.
- Work runs go to `build/` (never committed), one folder a worker.
