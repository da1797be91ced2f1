# KORUND-LADDER datasheet

KORUND-LADDER is a hard analog macro on SKY130 that sits in front of a microcontroller's ADC. It is a fully
differential, third-order switched-capacitor Butterworth low-pass filter with a 500 kHz corner and a passband gain of
-6.02 dB, clocked at 10 MHz from a single 1.8 V supply. Its output offset is trimmed once in production through a 6-bit
capacitive DAC: a comparator inside the macro reads the output's sign, and a small controller outside it
(rtl/trim_ctrl.sv) runs the search.

```
              +------------------------------- korund_ladder --------------------------------+
 inp, inn --->| prefilter --> bootstrapped --> integ1 --> integ2 --> integ3 ------------------+---> outp, outn
              | RC, 3 MHz     switch (C4)        ^                        |                   |     (to the ADC)
              |                                  | trim DAC               '--> swap gates     |
 t5..t0 ----->|----------------------------------'                            |               |
 cal, swap -->|   (cal: C4 samples vcm, the swap gates reach the comparator)  v               |
 cmp_clk ---->|---------------------------------------------------------> comparator ---------+---> cmp_out
 clk, en ---->| clock generator: ph1, ph2, early phases, smp ---------------------------------+---> smp
 vcm -------->| bias: OTA biases, vcmi, trim references from vcm; 19.5 pF decoupling          |
              +-------------------------------------------------------------------------------+

 trim_ctrl (logic, outside the macro): start, fuse_valid, fuse_code --> cal, swap, cmp_clk, code (t5..t0)
                                       cmp_out --> trim_code, done
```

The filter is a leapfrog of a doubly terminated LC ladder, mapped by the LDI transformation, as the KORUND-LADDER
specification describes it (section "The product"). Every capacitor ratio and the ideal response come from
model/ladder.py. Its outputs change while integ3 transfers (ph2) and hold during ph1, so the ADC samples them once a
clock period, on the falling edge of `smp`.

## Pins

The ports of the top level (cells/korund_ladder.spice), in the order of its subcircuit. Every logic pin is a CMOS
level of the 1.8 V supply (0 or vdd) and every analog level is referred to vss.

| pin | direction | domain, level | function |
|---|---|---|---|
| inp, inn | input | analog, vcm +/- 0.25 V a side | differential input through the RC prefilter; 1 Vpp differential is full scale |
| outp, outn | output | analog, vcm +/- 0.125 V a side | differential output, outp - outn = (inp - inn) / 2 in the passband; valid at the falling edge of smp |
| vcm | input | analog, 0.9 V | common-mode reference, normally the ADC's own; sets the output common mode, the OTAs' input level (vcmi) and the trim references |
| clk | input | logic, 10 MHz, 50 +/- 2 % duty | sampling clock; ph1 runs while clk is high, ph2 while it is low |
| smp | output | logic | the ADC's sampling clock: high during ph1, falls before the early ph1 falls; the ADC takes its sample on the falling edge |
| en | input | logic | high runs the bias and the clocks; low stops both and holds every phase and smp low |
| cal | input | logic | high: C4 samples vcm in place of the input, and the swap gates connect the outputs to the comparator |
| swap | input | logic | with cal high, low connects outp to the comparator's positive input, high crosses the two |
| cmp_clk | input | logic | strobe enable: the comparator is strobed once, during ph1, in each clock period in which cmp_clk is high |
| cmp_out | output | logic | comparator decision, 1 when its positive input was above its negative one; held until the next strobe |
| t5 ... t0 | input | logic, static | trim code, offset binary, t5 the MSB; code 32 adds nothing, and each code step up moves outp - outn down by one LSB |
| vdd | supply | 1.71 to 1.89 V | supply of the whole macro |
| vss | supply | 0 V | ground and substrate |

The trim pins (cal, swap, cmp_clk, t5..t0) are driven by the trim controller, whose ports are listed under
"Offset trim".

## Normal operation

**Supply, vcm and enable.** The macro runs from 1.71 to 1.89 V between -40 and 105 C. vcm must be 0.9 V. The
benches drive it through 100 ohm, as an ADC's reference buffer would, and the 19.5 pF of on-chip decoupling keeps the
kicks of the filter's vcm switches small. The divider that derives vcmi and the trim references from vcm runs
even with en low. When en rises with the supply up, the bias starts and the clock generator begins with a whole ph2
and then a whole ph1, so no phase is ever cut short. The rows startup and startup_enable give the start-up times from
a supply ramp and from en. The filter then rings out its own start-up transient, and the benches read the output from
6 us after en on.

**Clock and sampling.** clk is 10 MHz, rail to rail, with a duty cycle of 48 to 52 %. The benches drive it through
50 ohm with 1 ns edges. ph1 and ph2 are non-overlapping, and the transfer window of each phase is the clk_window row.
The outputs settle during ph2 and stand still during ph1. The ADC must track them while smp is high and take its
sample on the falling edge of smp, which comes at least the smp_margin row before the early ph1 falls. That margin is
the allowance for the ADC's own clock path. Sampling on clk instead cost 0.45 dB of gain and 7 dB of THD in a hand
run of the tone bench at tt with the ADC on clk (schematic, integ1 extracted; "Runs outside CI", section "The ADC
clocked from CLK (R7)").

**Input and output.** The input is differential about vcm, up to 1 Vpp differential (0.9 +/- 0.25 V on each pin).
The specification's rows are taken with the input driven through 100 ohm a side. The output is half the input in the
passband (-6.02 dB, not inverted), with its common mode held at vcm by each OTA's common-mode feedback. Every figure
of the macro is taken with the outputs loaded by a SAR ADC's input, a 1 pF sampling capacitor a side on smp
(the benches' ADC model). In normal operation cal, swap and cmp_clk are low and t5..t0 carry the fused trim code.

## Electrical characteristics

<!-- results table: tools/results_table.py -->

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

Each row's source says how its figure was made. Schematic means every block as kit transistors with junction areas
and estimated wire loads, which is how the block benches (switches, clock phases, comparator, trim DAC) run. The
macro's own benches (tone, response, integ, loop, startup, startup_en, stability, dacstep, trim, drift) simulate
integ1 as extracted from its layout with its capacitances and every other block as its schematic, which the table
calls "schematic, integ1 extracted". The comparator's offset (cmp_offset_sigma, the sigma of its 20 samples) comes
from the comparator alone behind its swap gates, on the schematic, and cmp_noise is an estimate from .noise.
offset_trimmed is a model figure. The trim bench measures each sample's offsets, LSB and comparator thresholds on
transistors and runs the successive-approximation search on the model (benches/trim_run.py), because the search on
transistors takes about 35 CPU-minutes a sample. Mismatch rows hold 20 fixed seeds at tt, where the table gives the
range and the number of samples. The drift row holds two seeds at each of the other corners, with the code trimmed
at 27 C and 1.8 V; 20 seeds at each (a hand run, doc/hand-runs.md) all lie within 2 mV, the worst at 1.73 mV at
ss_cold. Rows marked stretch are printed and gate nothing; a value in bold misses its limit.

The table comes from the clean-clone CI run of 2026-12-25 07:29 UTC (commit 68cf8fc): SIGNOFF PASS for
signoff/korund.toml and SIGNOFF PASS for signoff/integ1.toml. The rows and parts still open, each with its best
figure and reason, are in signoff/pending.

## Offset trim

The trim cancels the output offset of the filter at its reset code. It runs once on the tester at 27 C and 1.8 V, and
the code found is fused. The controller is rtl/trim_ctrl.sv, a small synchronous block clocked by the macro's own clk.
It searches twice, once with the comparator's inputs straight and once crossed, so that the comparator's own offset
appears with opposite signs in the two codes and cancels in their mean.

**Procedure.** The tester runs these steps.

1. Power up with fuse_valid low, hold rst_n low, and start clk. Reset sets the code to 32, which adds nothing.
2. Raise en, and wait until the filter has settled from its start-up, about 6 us. The inputs can stay connected
   within their range, because with cal high C4 samples vcm in place of the input. The trim benches hold them at vcm
   through 100 ohm a side.
3. Raise start. The controller sees its rising edge at the next clk edge, raises cal with swap low, clears done and
   waits N0 = 32 clock periods for the filter to settle on vcm.
4. The first search (swap low) finds one bit a window, from t5 down to t0, with the trial code on the DAC. A window
   is N = 32 clock periods. cmp_clk is high in its last 9 periods (VOTES), so the comparator is strobed 9 times
   after the filter has settled on the trial code. The bit is kept when 5 or more of the 9 decisions say that outp
   is above outn, because a higher code moves the output down. The result is code A.
5. The second search (swap high) repeats this from code 32 with each decision inverted, because the comparator now
   sees the output crossed. The result is code B.
6. The controller latches K = (A + B + 1) >> 1, the mean of the two codes rounded up at one half, as trim_code. It
   drives K on t5..t0, drops cal and swap, and raises done. The whole trim takes 32 + 2 x 6 x 32 = 416 clock periods
   from cal's rise, 41.6 us at 10 MHz.
7. The tester reads trim_code while done is high and fuses it. The rows offset_trimmed and offset_untrimmed give the
   offset with the trimmed code and at code 32.
8. At every later power-up the fuse block presents the code on fuse_code with fuse_valid high. The controller then
   drives fuse_code on t5..t0 whatever its state, and start must not be raised, since a search would raise cal.

The majority of nine strobes divides the comparator's noise by about 2.4, and the row cmp_noise gives that noise for
one strobe. The fused code is held at every corner, and the row offset_drift gives the offset that it leaves there.
The trim cancels the offset at 27 C only: at -40 C the trimmed offset moves by about 9 % of the offset before trim
(slow corner, 1.71 V; 4 % at the fast corner), so a part with a large offset before trim keeps less margin when cold.

| port | direction | width | function |
|---|---|---|---|
| clk | input | 1 | the macro's clk |
| rst_n | input | 1 | asynchronous reset, active low: code and trim_code 32, cal, swap, cmp_clk and done low |
| start | input | 1 | a rising edge starts a trim |
| cmp_out | input | 1 | the macro's cmp_out |
| fuse_valid | input | 1 | high when the fuses hold a code; fuse_code then drives code |
| fuse_code | input | 6 | the fused code |
| cal | output | 1 | to the macro's cal, high during the trim |
| swap | output | 1 | to the macro's swap, high during the second search |
| cmp_clk | output | 1 | to the macro's cmp_clk, high in the last VOTES periods of each window |
| code | output | 6 | to t5..t0: fuse_code with fuse_valid high, else the trial code during a search, else trim_code |
| trim_code | output | 6 | the latched result, for the tester to read and fuse |
| done | output | 1 | high from the end of a trim until the next start |

| parameter | value | meaning |
|---|---|---|
| N0 | 32 | clock periods from cal's rise to the first window |
| N | 32 | clock periods a decision window, the filter's settling after a code step |
| VOTES | 9 | strobes a decision, in the window's last periods; odd and at most N - 1 |

## Noise

ngspice has no periodic noise analysis and its devices are silent in a transient, so the macro's noise is an estimate,
not a simulated figure. model/noise_budget.py carries each sampled noise term through the filter's own difference
equations to the output and integrates it over 0 to 500 kHz. The terms are kT/C of every branch capacitor in both
phases, each OTA's thermal noise where its transfer phase ends, each OTA's noise in its hold phase as the next stage
or the ADC samples it, and the prefilter's resistors folded by C4's sampling. The capacitors are the realised ones of
the integrators' netlists. The OTA terms rest on an excess-noise factor of 2, so the model bench checks them at every
corner against `.noise` of integ1 frozen in its transfer phase (extracted). At tt that run gives V1 158 uV rms
where the script computes 134 uV, so every OTA term is scaled up by 1.43.

| term at the output, 0 to 500 kHz, tt | as computed (uV rms) | OTA terms scaled to .noise (uV rms) |
|---|---|---|
| kT/C of the branch capacitors | 68.5 | 68.5 |
| OTAs at the end of their transfer phases | 58.1 | 69.6 |
| OTA3 in its hold phase, as the ADC samples it | 30.4 | 36.4 |
| prefilter resistors | 2.2 | 2.2 |
| total | 101.4 | 112.7 |
| SNR for 1 Vpp differential in (0.177 V rms out) | 64.8 dB | 63.9 dB |

All figures are estimates at 27 C from the realised capacitors (model). The real-number model carries the same terms
as seeded noise, and its SNDR on a long 100 kHz record is the stretch row sndr_model: 63.98 dB at tt in the same CI run.
The stretch SNDR of 66 dB is therefore not reached as built. Every term falls as 1/k when every capacitor grows k
times, so 66 dB needs about 1.65 times the capacitance (1.75 times with the worst corner's THD), with gm and OTA
current grown alike to keep the settling and the prefilter's R lowered by the same factor with its C raised. By the
power budget's split that is about 6.9 to 7.2 mW against the specification's 6 mW, so the capacitors stay as they are.

## Curves

The plots below come from the clean-clone CI run of 2026-12-25 07:29 UTC (`.ci/run` on a clone of commit 68cf8fc),
the run of the results table, except the layout, which is the drawing itself. Each script takes that run's folder
(build/signoff/korund) and writes its PNG, for example `python3 tools/plot_response.py build/signoff/korund
doc/plots/response.png`.

### Response

![response](plots/response.png)

tools/plot_response.py. The line is the ideal response of the capacitor ratios realised in cells/, behind the
prefilter at its typical values (1 kohm a side with the benches' 100 ohm source, 26 pF across) and loaded by C4's
sampling (model, model/ladder.py). The points are the gains of the response bench at each corner, three small
coherent tones of 0.1 V peak differential read from the ADC's samples (schematic, integ1 extracted). The right panel
gives their gap to the line. At 2 MHz most of the gap is the prefilter's own spread, because its resistors and MIM
capacitors move its pole over the corners while the line holds them at typical.

### Spectrum at tt

![spectrum at tt](plots/spectrum_tt.png)

tools/plot_spectrum.py, from the tone bench at tt (schematic, integ1 extracted). It is the spectrum of the 100 ADC
samples that give gain_100k and thd, one period of the 1 Vpp differential 100 kHz tone (coherent, no window), so the
bins are 100 kHz apart. A transient simulation carries no device noise, so the bins between the harmonics hold the
record's residue, not the filter's noise.

### Trim residuals

![trim residuals](plots/trim_residuals.png)

tools/plot_trim.py, from the rows offset_untrimmed and offset_trimmed of the trim bench, 20 mismatch samples at tt.
The open points are the output offset at code 32 with cal low (schematic, integ1 extracted). The filled points are
the offset with each sample's trimmed code (model: the search runs on the model with that sample's offsets, LSB and
comparator thresholds from its transistor runs, and the code-32 level is moved by the code's LSBs).

### integ1 layout

![integ1 layout](plots/integ1_layout.png)

integ1 as drawn by layout/integ1.tcl (`make layout`), 183 x 351 um (64 332 um^2), rendered by
tools/plot_layout.py with the kit's KLayout colours. The OTA, its CMFB and the switches are at the top and the
common-centroid capacitor array fills the lower half. In the same CI run it is DRC clean and matches its schematic in LVS (signoff/integ1.toml, SIGNOFF
PASS), and every bench of the macro that holds integ1 simulates its extracted netlist.
