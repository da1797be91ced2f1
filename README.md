# KORUND-LADDER

A hard analog macro for a microcontroller's ADC front end: a fully differential, third-order switched-capacitor
Butterworth anti-alias filter on SKY130 at 1.8 V (1.71 to 1.89 V, -40 to 105 C). It is clocked at 10 MHz, has a
500 kHz corner and a passband gain of -6.02 dB, and its output offset is trimmed in production by a 6-bit
capacitive DAC, a comparator and a successive-approximation controller.

The filter is a leapfrog realisation of a doubly terminated LC ladder (Rg = RL, elements 1, 2, 1), mapped by the
LDI transformation with the corner prewarped and both end capacitors shrunk by the half-delay correction of the
switched-capacitor terminations (`model/ladder.py` derives every ratio and the ideal response). A first-order
poly-resistor and MIM prefilter with its pole near 2.8 MHz (2.1 to 3.7 MHz over the corners, `prefilter` bench,
schematic) keeps input near the clock from aliasing.

```
 inp/inn -[prefilter 2.8 MHz]-[bootstrapped switch]-> integ1 --> integ2 --> integ3 --> outp/outn --> ADC (on smp)
                                                       ^  trim DAC (t5..t0)      '-[swap]-> comparator -> cmp_out
 clk -> clkgen: ph1 ph2, early phases, smp          bias: OTA biases, vcmi, trim references from vcm
 trim controller (rtl/trim_ctrl.sv, outside the macro): cal swap cmp_clk t5..t0 <- cmp_out
```

| block | file | what it is |
|---|---|---|
| prefilter | cells/prefilter.spice | 1 kohm res_high_po a side, 26 pF MIM across: pole 2.77 MHz at tt |
| bootsw | cells/bootsw.spice | bootstrapped NMOS input switch |
| tgate, nsw | cells/tgate.spice, cells/nsw.spice | lvt transmission gate (signal side), NMOS switch (virtual-ground side) |
| ota | cells/ota.spice | fully differential folded cascode, pfet_01v8_lvt input pair at 0.5 V |
| cmfb | cells/cmfb.spice | switched-capacitor common-mode feedback |
| integ1, integ2, integ3 | cells/integ*.spice | the three LDI integrators with their capacitor arrays |
| bias | cells/bias.spice | constant-gm bias with cascodes and start-up; vcmi and trim references from vcm |
| clkgen | cells/clkgen.spice | non-overlapping two-phase clock with early phases and smp |
| trimdac | cells/trimdac.spice | 6-bit capacitive trim DAC into integ1's summing nodes |
| comparator | cells/comparator.spice | StrongARM comparator with SR latch |
| korund_ladder | cells/korund_ladder.spice | the top level (benches include it) |
| trim_ctrl | rtl/trim_ctrl.sv | the trim controller (SystemVerilog), taken through the stock OpenROAD flow by flow/run.sh |
| model | model/korund_ladder_model.sv | the real-number model of the macro, with the same ports, for chip simulations |

## Results

The table gives every row of the specification at every corner from the clean-clone CI run of 2026-12-25 07:29 UTC
(commit 68cf8fc; `make test`, 58.5 minutes on 8 cores, 350 core-minutes), which ended in SIGNOFF PASS for
signoff/korund.toml and SIGNOFF PASS for signoff/integ1.toml. Each figure names its source. "Schematic" means every
block as kit transistors with their junction areas and estimated wire loads; "integ1 extracted" means that the bench
simulates integ1 as drawn in Magic and extracted with its capacitances (signoff/integ1.toml holds its DRC, LVS and
extracted settling); "model" means the real-number model, or the trim's search on the model with each sample's
offsets and LSB from transistor runs. Mismatch rows carry 20 fixed seeds at tt (least .. most, with the count).
Noise is an estimate from `.noise`. Stretch rows are printed and gate nothing, and a value in bold misses its limit; the rows
and parts still open are listed in `signoff/pending` with their best figures.

| row | limit | tt | ss_hot | ss_cold | ff_cold | source |
|---|---|---|---|---|---|---|
| function_tt | -6.32 to -5.72 dB | -6.231 |  |  |  | schematic, integ1 extracted |
| gain_100k | -6.32 to -5.72 dB | -6.231 | -6.27 | -6.243 | -6.202 | schematic, integ1 extracted |
| atten_2m | >= 32 dB | 36 | 36.92 | 36.69 | 35.32 | schematic, integ1 extracted |
| thd | <= -60 dB | -83.04 | -77.4 | -80.2 | -82 | schematic, integ1 extracted |
| power | <= 6 mW | 3.344 |  |  |  | schematic, integ1 extracted |
| settling | <= 45 ns | 19.71 | 28.03 | 28.39 | 13.75 | schematic, integ1 extracted |
| ota_pm | >= 60 deg | 74.28 | 73.98 | 75.63 | 73.44 | schematic, integ1 extracted |
| startup | <= 10 us | 0.7557 | 0.8776 | 1.425 | 0.6891 | schematic, integ1 extracted |
| offset_trimmed | -2 to 2 mV | -0.0227 .. 1.36 (20) |  |  |  | model |
| offset_untrimmed | printed mV | -4.19 .. 4.49 (20) |  |  |  | schematic, integ1 extracted |
| model_gain_500k | -0.2 to 0.2 dB | 0.03643 | 0.05834 | 0.04943 | 0.01999 | model against schematic, integ1 extracted |
| sndr_model (stretch) | >= 66 dB | **63.98** | **63.13** | **65.43** | **65.01** | model, noise an estimate from .noise |
| clk20_gain (stretch) | -6.32 to -5.72 dB | **-6.399** | **-6.492** | **-6.469** | **-6.333** | schematic, integ1 extracted |
| clk20_atten (stretch) | >= 32 dB | 39.23 | 41.28 | 41.17 | 37.67 | schematic, integ1 extracted |
| trim_logic | <= 0  | 0 |  |  |  | model (logic) |
| reset_x | <= 0  | 0 |  |  |  | logic |
| flow_drc | <= 0  | 0 |  |  |  | OpenROAD flow |
| flow_setup | >= 0 ns | 8.027 |  |  |  | OpenROAD flow |
| flow_hold | >= 0 ns | 0.228 |  |  |  | OpenROAD flow |
| startup_enable | <= 10 us | 1.229 | 1.456 | 1.649 | 1.115 | schematic, integ1 extracted |
| switch_ron | <= 1 kohm | 0.459 | 0.7413 | 0.865 | 0.317 | schematic |
| bootsw_stress | <= 1.95 V | 1.877 | 1.82 | 1.828 | 1.935 | schematic |
| clk_gap | >= 1.5 ns | 1.92 | 2.457 | 2.046 | 1.513 | schematic |
| clk_window | >= 45 ns | 45.54 | 45.01 | 45.15 | 45.98 | schematic |
| smp_margin | >= 1 ns | 1.619 | 2.052 | 2.385 | 1.209 | schematic |
| integ_window | >= 45 ns | 47.58 | 46.97 | 47.39 | 48.15 | schematic, integ1 extracted |
| integ_step_ratio | -1 to 1 % | -0.5391 | -0.5026 | -0.4878 | -0.594 | schematic, integ1 extracted |
| adc_model_thd | <= -70 dB | -85 | -79.48 | -76.29 | -105.9 | schematic, integ1 extracted |
| loop_op | <= 10 mV | 3.766 | 4.118 | 3.77 | 3.8 | schematic, integ1 extracted |
| integ23_pm | >= 60 deg | 76.13 | 76.64 | 79.41 | 74.51 | schematic, integ1 extracted |
| charge_step_os | <= 10 % | 0.000362 | 0.0001968 | 0.0001351 | 0.0005655 | schematic, integ1 extracted |
| cm_kick | <= 10 % | 0.3768 | 1.698 | 3.403 | 0.4094 | schematic, integ1 extracted |
| cm_recovery | <= 3 periods | 2.632 | 2.731 | 2.721 | 2.588 | schematic, integ1 extracted |
| bias_loops | <= 10 % | 5.377 | 3.793 | 2.611 | 7.06 | schematic, integ1 extracted |
| stability_op | <= 10 mV | 3.844 | 4.124 | 3.853 | 3.871 | schematic, integ1 extracted |
| dac_step_lo | 1 to 1.5 mV | 1.374 | 1.399 | 1.37 | 1.345 | schematic, integ1 extracted |
| dac_step_hi | 1 to 1.5 mV | 1.372 | 1.397 | 1.374 | 1.345 | schematic, integ1 extracted |
| dac_range_lo | >= 40 mV | 43.85 | 44.61 | 43.85 | 43.01 | schematic, integ1 extracted |
| dac_range_hi | >= 40 mV | 42.48 | 43.22 | 42.48 | 41.65 | schematic, integ1 extracted |
| dac_dnl | >= 0.5  | 0.954 .. 1 (20) |  |  |  | schematic |
| offset_drift | -2 to 2 mV |  | 0.901 .. 1.02 (2) | 0.942 .. 1.22 (2) | 0.937 .. 0.975 (2) | schematic, integ1 extracted |
| cmp_noise | printed mV | 0.2184 |  |  |  | estimate from .noise, schematic |
| cmp_decide | <= 5 ns | 1.435 | 1.963 | 1.665 | 1.052 | schematic |
| cmp_offset_sigma | <= 6 mV | 4.414 |  |  |  | schematic |
| model_gain_100k | -6.32 to -5.72 dB | -6.193 |  |  |  | model |
| model_atten_2m | >= 32 dB | 36.06 | 36.99 | 36.77 | 35.36 | model |

The datasheet (doc/datasheet.md) gives the pins, normal operation, the trim procedure and the main curves. Runs
outside CI are in doc/hand-runs.md (the ADC clocked from CLK, the trim on transistors, the drift over more seeds, the
transistor response beside the ideal one), the crossings of the ranges in doc/crossings.md, the time of every bench
in doc/bench-times.md, and every design failure met on the way in doc/design-notes.md. The review table is
doc/design_review.rst.

## Set-up and use

Two commands do all of it on a fresh machine of this kind (the EDA tools and the SKY130 kit come with it):

    make demo    # the filter passes a 100 kHz tone at the typical corner; plot in build/demo/tone.png
    make test    # what CI runs (.ci/run): builds the logic, runs the measurement tests, then signoff

The project needs `signoff`, the machine's sign-off command: `make test` runs `signoff run` on each configuration
in `signoff/` (korund.toml for the macro, integ1.toml for the drawn integrator), which simulates the project's
benches at the specification's corners and holds each figure to the locked limits. Its last line is the verdict,
and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the list of open
items, `signoff/pending`, which `make test` prints. The hand targets `make trim-transistor`, `make drift-seeds` and
`make crossings` make the runs outside CI.

Chip simulations can use the real-number model in place of the transistors: compile
model/korund_ladder_model.sv with the chip's logic (Icarus: `iverilog -g2012`) and give it a parameter file,
`+model_params=FILE +model_seed=N`. The model bench writes one for each corner
(build/signoff/korund/spec/model/CORNER/korund_ladder.params), and `python3 -m model.params --nominal FILE` writes
the design values.

## Folders

cells/ (one block a file), benches/ (ngspice decks, command benches and their post scripts), measure/ (measurement
code), model/ (the LDI mapping, the real-number model, its parameters and the noise budget), rtl/ (logic), tb/
(logic benches), flow/ (the OpenROAD flow of the trim controller), layout/ (the Magic script that draws integ1),
tests/ (unit tests, cases, faults), signoff/ (configuration, locked limits, open items), doc/ (datasheet, review
table, design notes, bench times, hand runs, crossings, conventions), tools/ (tables and plots from a run).
