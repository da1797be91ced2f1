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

`make drift-seeds JOBS=6` ran the drift bench on 20 seeds at ss_hot, ss_cold and ff_cold: 60 runs on commit
ffd0b12, 96 minutes on 6 cores (schematic, integ1 extracted). Each seed is trimmed with its corner's process at 27 C
and 1.8 V (the search on the model with that seed's transistor figures, as in the trim bench), and its code is then
held in a run at the corner's supply and temperature; the offset there is offset_drift's figure. Every run ended;
none failed. The benches that came after that commit change these decks' solver only, with the same figures.

| seed | ss_hot code | ss_hot offset (mV) | ss_cold code | ss_cold offset (mV) | ff_cold code | ff_cold offset (mV) |
|---|---|---|---|---|---|---|
| 1 | 33 | +1.017 | 33 | +1.225 | 33 | +0.938 |
| 2 | 32 | +0.901 | 32 | +0.942 | 32 | +0.975 |
| 3 | 33 | +0.209 | 33 | +0.272 | 33 | +0.195 |
| 4 | 32 | +0.774 | 32 | +1.017 | 32 | +0.690 |
| 5 | 34 | +0.709 | 34 | +1.147 | 34 | +0.787 |
| 6 | 31 | +0.264 | 31 | +0.282 | 31 | +0.349 |
| 7 | 30 | +0.620 | 30 | +0.199 | 30 | +0.613 |
| 8 | 35 | +0.296 | 35 | +0.471 | 35 | +0.443 |
| 9 | 31 | -0.093 | 31 | -0.013 | 30 | +1.181 |
| 10 | 32 | +0.848 | 32 | +1.048 | 32 | +0.761 |
| 11 | 29 | +1.431 | 29 | +0.992 | 30 | +0.152 |
| 12 | 31 | -0.092 | 31 | -0.223 | 31 | -0.181 |
| 13 | 32 | +0.237 | 32 | -0.043 | 32 | +0.193 |
| 14 | 29 | +1.371 | 29 | +0.980 | 29 | +1.038 |
| 15 | 30 | +0.459 | 30 | +0.372 | 30 | +0.421 |
| 16 | 34 | +0.180 | 34 | +0.284 | 34 | +0.393 |
| 17 | 29 | -0.078 | 29 | -0.305 | 29 | -0.193 |
| 18 | 33 | +1.261 | 33 | +1.729 | 33 | +1.344 |
| 19 | 31 | +0.497 | 31 | +0.465 | 31 | +0.416 |
| 20 | 29 | +0.214 | 29 | -0.159 | 29 | +0.087 |

All 60 lie within the +/-2 mV of offset_drift; the worst is +1.729 mV, seed 18 at ss_cold. The change from the
trimmed offset at 27 C (drift_mv, the corner's offset less the model's trimmed offset) spans -0.13 to +0.14 mV at
ss_hot, -0.56 to +0.42 mV at ss_cold and -0.23 to +0.19 mV at ff_cold. At the two cold corners it follows the
seed's offset before trim (a straight-line fit over the 20 seeds: 9.4 % of that offset at ss_cold, 4.1 % at
ff_cold, 0.8 % at ss_hot), which note 56 of the design notes takes into the drift budget.
