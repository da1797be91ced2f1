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
