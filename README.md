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

RESULTS_INTRO

RESULTS_TABLE

The datasheet (doc/datasheet.md) gives the pins, normal operation, the trim procedure and the main curves. Runs
outside CI are in doc/hand-runs.md (the ADC clocked from CLK, the trim on transistors, the drift over 20 seeds, the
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
