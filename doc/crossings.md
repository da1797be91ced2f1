# Crossings

The four sign-off corners pair the slow process with the lowest supply and the fast one with the highest. Here each
block's shortest bench runs once where the specification's ranges cross otherwise, with `make crossings`
(signoff/crossings/crossings.toml adds the corners to the sign-off configuration). The slow process at 1.71 V and
-40 C is the sign-off corner ss_cold, so it is not repeated.

| corner | process | supply | temperature | resistors and MIM |
|---|---|---|---|---|
| ff_hot_low | ff | 1.71 V | 105 C | low |
| ss_cold_rclow | ss | 1.71 V | -40 C | low (against slow transistors) |
| ff_cold_rchigh | ff | 1.89 V | -40 C | high (against fast transistors) |

Every row of these benches is met at the three corners, after the mend below. Figures are from the schematic with
integ1 extracted (parasitics "c"), except the switches, clock generator, comparator and trim DAC, which are block
benches.

| row | limit | ff_hot_low | ss_cold_rclow | ff_cold_rchigh |
|---|---|---|---|---|
| settling | <= 45 ns | 17.7 | 19.2 | 20.3 |
| ota_pm | >= 60 deg | 71.7 | 71.8 | 76.7 |
| integ_window | >= 45 ns | 47.5 | 47.9 | 47.4 |
| integ_step_ratio | -1 to 1 % | -0.73 | -0.64 | -0.46 |
| loop_op | <= 10 mV | 4.08 | 3.78 | 3.79 |
| integ23_pm | >= 60 deg | 71.8 | 73.3 | 79.5 |
| charge_step_os | <= 10 % | 2.60 | 8.17 | 0.0003 |
| cm_kick | <= 10 % | 0.40 | 3.84 | 0.33 |
| cm_recovery | <= 3 periods | 2.61 | 2.63 | 2.64 |
| bias_loops | <= 10 % | 7.84 | 4.29 | 3.99 |
| stability_op | <= 10 mV | 6.12 | 3.86 | 3.86 |
| startup | <= 10 us | 0.41 | 1.01 | 1.00 |
| startup_enable | <= 10 us | 0.94 | 1.23 | 1.48 |
| switch_ron | <= 1 kohm | 0.551 | 0.865 | 0.313 |
| bootsw_stress | <= 1.95 V | 1.754 | 1.868 | 1.916 |
| clk_gap | >= 1.5 ns | 2.00 | 1.63 | 1.95 |
| clk_window | >= 45 ns | 45.57 | 45.76 | 45.32 |
| smp_margin | >= 1 ns | 1.19 | 1.42 | 2.09 |
| cmp_decide | <= 5 ns | 1.47 | 1.67 | 1.05 |
| trim DAC least step (printed) | | 0.997 LSB | 0.993 LSB | 1.001 LSB |
| trim DAC LSB at the output (printed) | | 1.336 mV | 1.291 mV | 1.420 mV |

Two cases failed on the way. At ff_hot_low the stability bench refused its own frozen operating point (16.6 mV from
the clocked one), because the clocked integ3 leaves its output common mode 18 mV below vcm there; the bench was
mended (design notes, note 48). At ss_cold_rclow a small charge step into integ3 in ph2 then overshot 12.6 %
(charge_step_os, limit 10 %; 5.4 % at ff_hot_low): integ3 gained a 0.15 pF MIM load a side (note 50), and the
stability bench was run again at all three corners with it; the table gives that run. The closest margins here are bootsw_stress at ff_cold_rchigh (34 mV below 1.95 V, as at ff_cold) and
smp_margin at ff_hot_low (0.19 ns).
