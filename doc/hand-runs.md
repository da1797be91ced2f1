# Runs outside CI

These runs are made by hand, once, because CI's time cannot hold them. Each names its command and where its figures
come from. Figures are from the schematic with integ1 extracted (parasitics "c") unless a section says otherwise.

## The ADC clocked from CLK (R7)

The ADC model normally samples on smp, which the macro exports. To show what smp buys, the tone deck was run once
with the ADC model clocked from CLK through two inverters instead (`signoff sim signoff/korund.toml tone tone_clk
--corner tt`, benches/tone_clk.sp). CLK falls at the end of ph1, so the ADC samples outputs that integ3 is still
driving, where smp samples them once integ3's transfer has ended.

| ADC clock | gain at 100 kHz (dB) | THD (dB) | gain from the outputs (dB) | THD of the outputs (dB) |
|---|---|---|---|---|
| smp | -6.231 | -81.9 | -6.233 | -79.9 |
| CLK | -6.679 | -74.5 | -6.682 | -72.1 |

Clocked from CLK the gain is 0.45 dB low and THD 7 dB worse, so the ADC must take smp. An earlier run with the
schematic integ1 and no ADC model at all read -6.130 dB and -84.8 dB from the outputs, against -6.168 dB and
-84.6 dB with the ADC on smp in the same configuration: the ADC's load costs 0.04 dB.

## The trim on transistors (L5)

`make trim-transistor` runs the whole trim on transistors with the controller in Icarus through d_cosim
(benches/trim_transistor.sp), about 35 CPU-minutes a sample. It ran on seeds 1 and 2 at tt with the schematic integ1,
before the vtrimp buffer's change (note 46 of the design notes). The trim bench of CI ran the same seeds in the same
configuration, with the search on the model.

| seed | offset before, transistors (mV) | offset before, trim bench (mV) | code, transistors | code, model | offset after, transistors (mV) | offset after, model (mV) |
|---|---|---|---|---|---|---|
| 1 | -0.253 | -0.413 | 31 | 32 | +1.215 | -0.413 |
| 2 | -0.022 | -0.136 | 32 | 32 | -0.016 | -0.136 |

The offsets before trim are read in different windows (5.5 to 6.5 us on transistors, 4.7 to 5.5 us in the trim
bench), so they need not agree; they differ by 0.11 to 0.16 mV. On seed 1 the codes differ by one; its offset
lies within a third of an LSB of code 32's level, and the cause of the different decision was not run down. Both
results lie within the +/-2 mV of offset_trimmed.

## The transistor response beside the ideal one (L11)

Each corner's transistor gains come from the response bench of the clean-clone CI run of 2026-12-24 (23:14,
schematic with integ1 extracted); the ideal is model/ladder.py's response of the capacitors realised in the
netlists, behind that corner's prefilter (`signoff sim signoff/korund.toml prefilter --corner tt,ss_hot,ss_cold,ff_cold`,
its R a side and C across). `python3 tools/l11_table.py RUN/spec build/lead/prefilter/spec` writes the table.

| corner | R a side (ohm) | C (pF) | f (kHz) | transistors (dB) | ideal (dB) | gap (dB) |
|---|---|---|---|---|---|---|
| tt | 1001 | 26.08 | 100 | -6.235 | -6.119 | -0.115 |
| tt | 1001 | 26.08 | 500 | -9.174 | -9.106 | -0.068 |
| tt | 1001 | 26.08 | 2000 | -42.235 | -42.218 | -0.017 |
| ss_hot | 1170 | 29.29 | 100 | -6.273 | -6.152 | -0.121 |
| ss_hot | 1170 | 29.29 | 500 | -9.315 | -9.226 | -0.088 |
| ss_hot | 1170 | 29.29 | 2000 | -43.196 | -43.152 | -0.044 |
| ss_cold | 1103 | 29.29 | 100 | -6.255 | -6.144 | -0.111 |
| ss_cold | 1103 | 29.29 | 500 | -9.276 | -9.197 | -0.079 |
| ss_cold | 1103 | 29.29 | 2000 | -42.947 | -42.933 | -0.014 |
| ff_cold | 846 | 23.05 | 100 | -6.206 | -6.094 | -0.112 |
| ff_cold | 846 | 23.05 | 500 | -9.082 | -9.025 | -0.057 |
| ff_cold | 846 | 23.05 | 2000 | -41.527 | -41.514 | -0.014 |

Every gap at 500 kHz and 2 MHz is within 0.1 and 0.5 dB. The gaps at 100 kHz, -0.111 to -0.121 dB, pass 0.1 dB;
note 53 of the design notes explains them.

## The drift over more seeds (S1)

`make drift-seeds` runs the drift bench on 20 seeds at ss_hot, ss_cold and ff_cold, about 10 CPU-minutes a seed
and corner. Its one run so far was stopped after six seeds at ss_hot, because the trim DAC's attenuating capacitor
was then changed (note 51 of the design notes) and the rest would have described the old DAC. Those six, with the
old DAC (schematic, integ1 extracted), each trimmed at 27 C and 1.8 V and read at ss_hot:

| seed | code | offset at ss_hot (mV) |
|---|---|---|
| 1 | 34 | -0.261 |
| 2 | 32 | +0.900 |
| 3 | 33 | +0.296 |
| 4 | 33 | -0.574 |
| 5 | 34 | +0.867 |
| 6 | 31 | +0.182 |

All six lie within the +/-2 mV of offset_drift. The 60 runs with the present DAC have not been made yet.
