# KORUND-LADDER

A hard analog macro for a microcontroller's ADC front end: a fully differential, third-order switched-capacitor
Butterworth anti-alias filter on SKY130 at 1.8 V (1.71 to 1.89 V, -40 to 105 C). It is clocked at 10 MHz, has a
500 kHz corner and a passband gain of -6.02 dB, and its output offset is trimmed in production by a 6-bit
capacitive DAC, a comparator and a successive-approximation controller.

The filter is a leapfrog realisation of a doubly terminated LC ladder (Rg = RL, elements 1, 2, 1), mapped by the
LDI transformation with the corner prewarped and both end capacitors shrunk by the half-delay correction of the
switched-capacitor terminations (`model/ladder.py` derives every ratio and the ideal response). A first-order
poly-resistor and MIM prefilter with its pole near 3 MHz keeps input near the clock from aliasing.

```
 inp/inn -[prefilter 3 MHz]-[bootstrapped switch]-> integ1 --> integ2 --> integ3 --> outp/outn --> ADC (on smp)
                                                       ^  trim DAC (t5..t0)      '-[swap]-> comparator -> cmp_out
 clk -> clkgen: ph1 ph2, early phases, smp          bias: OTA biases, vcmi, trim references from vcm
 trim controller (rtl/trim_ctrl.sv, outside the macro): cal swap cmp_clk t5..t0 <- cmp_out
```

| block | file | what it is |
|---|---|---|
| prefilter | cells/prefilter.spice | 1 kohm res_high_po a side, 26 pF MIM across: pole 3.05 MHz at tt |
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
| trim_ctrl | rtl/trim_ctrl.sv | the trim controller (SystemVerilog) |

## Results

All figures are from the schematic (every block as kit transistors, junction areas and estimated wire loads), from
`signoff run signoff/korund.toml` on this machine unless a row says otherwise; no block is drawn yet. offset_trimmed
is a model figure: the trim's search runs on the model with each sample's offsets and LSB from transistor runs
(benches/trim_run.py). Mismatch rows: 20 fixed seeds at tt. The verdict of that run is SIGNOFF OPEN at best: the rows
and parts not met or not built are in `signoff/pending`.

| row | limit | tt | ss_hot | ss_cold | ff_cold | source |
|---|---|---|---|---|---|---|
| function_tt | -6.32 to -5.72 dB | -6.032 | | | | schematic |
| gain_100k | -6.32 to -5.72 dB | -6.032 | -6.043 | -6.074 | -6.053 | schematic |
| atten_2m | >= 32 dB | 36.05 | 36.95 | 36.75 | 35.36 | schematic |
| thd | <= -60 dB | -82.79 | -65.15 | -63.53 | **-57.86** (open) | schematic |
| power | <= 6 mW | 3.324 | | | | schematic |
| settling (integ1) | <= 45 ns | 14.71 | 22.32 | 22.82 | 9.555 | schematic |
| ota_pm (integ1, least of both phases) | >= 60 deg | 69.6 | 69.0 | 71.3 | 68.8 | schematic |
| startup | <= 10 us | 0.238 | 0.277 | 0.613 | 0.206 | schematic |
| offset_trimmed | -2 to 2 mV | -0.42 .. 1.03 (20 samples) | | | | model (b) |
| offset_untrimmed (printed) | | -4.72 .. 5.33 (20 samples) | | | | schematic |
| model_gain_500k, sndr_model, clk20_*, trim_logic, reset_x, flow_* | | not built yet | | | | |
| startup_enable (project) | <= 10 us | 0.562 | 0.645 | 0.910 | 0.512 | schematic |
| switch_ron (R4) | <= 1 kohm | 0.456 | 0.741 | 0.865 | 0.313 | schematic |
| bootsw_stress | <= 1.95 V | 1.83 | 1.755 | 1.812 | 1.916 | schematic |
| clk_gap | >= 1.5 ns | 1.92 | 2.457 | 2.046 | 1.513 | schematic |
| clk_window (R5, 48 and 52 % duty) | >= 45 ns | 45.54 | 45.01 | 45.15 | 45.98 | schematic |
| smp_margin (S2) | >= 1 ns | 1.619 | 2.052 | 2.385 | 1.209 | schematic |
| integ_window (R5) | >= 45 ns | 47.49 | 47.01 | 47.38 | 48.06 | schematic |
| loop_op (R3) | <= 10 mV | 4.04 | 4.12 | 4.59 | 6.54 | schematic |
| dac_step_lo, dac_step_hi (R1) | 1 to 1.5 mV | 1.209, 1.230 | 1.220, 1.242 | 1.197, 1.219 | 1.179, 1.202 | schematic |
| dac_range_lo, dac_range_hi (printed) | | 39.0, 37.5 | 39.5, 38.0 | 38.6, 37.2 | 38.2, 36.7 | schematic |
| cmp_decide | <= 5 ns | 1.435 | 1.963 | 1.665 | 1.052 | schematic |
| cmp_offset_sigma | <= 6 mV | 3.34 (sigma of 20) | | | | schematic |

(b) Model figure from transistor figures of the same sample. The run: `.ci/run` on a clean clone, verdict SIGNOFF
OPEN, 40 minutes on 8 cores.

![tone at tt](doc/plots/tone_tt.png)

The plot (written by `tools/plot_tone.py` from that run's tone bench at tt, schematic) shows the ADC's samples of the
output for a 1 Vpp differential 100 kHz input from start-up; the shaded record gives the gain and THD.
Other figures of the schematic at tt: integ1 settles within a 47.5 ns window; the OTA's A0 is 70.3 dB and its gm
2.53 mS (2.10 at ss_hot, `benches/ota_ac.sp`); the prefilter's pole is 3.05 MHz (2.32 to 4.08 over corners); the
ratios realised in the netlists are within 0.001 % of the mapping (`python3 model/ladder.py --netlist cells`).

## Set-up and use

Two commands do all of it on a fresh machine of this kind (the EDA tools and the SKY130 kit come with it):

    make demo    # the filter passes a 100 kHz tone at the typical corner; plot in build/demo/tone.png
    make test    # what CI runs (.ci/run): builds the logic, runs the measurement tests, then signoff

The project needs `signoff`, the machine's sign-off command: `make test` runs `signoff run` on each configuration
in `signoff/`, which simulates the project's benches at the specification's corners and holds each figure to the
locked limits (`signoff/korund.limits.toml`). Its last line is the verdict, and only `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed is on the list of open items, `signoff/pending`, which
`make test` prints.

## Folders

cells/ (one block a file), benches/ (ngspice decks and their post scripts), measure/ (measurement code),
model/ (the LDI mapping), rtl/ (logic), tb/ (logic benches), tests/ (unit tests, cases, faults), signoff/
(configuration, locked limits, open items), doc/ (review table design_review.rst, design notes, bench times, hand runs, conventions), tools/.
