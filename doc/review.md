# Review table

The design review of the plan raised ten findings (R1 to R10), each with its failing case, its fix and the test or
run that must show it; a second review of the plan raised three more cases (S1 to S3). This table names, for each,
the test or run that answers it in this project and its result now. Figures are from the schematic at the corner
named; "not run yet" and "pending" say plainly what has not been shown.

| finding | what must show it | run | result now |
|---|---|---|---|
| R1 trim DAC charge per LSB, residual, drift | top at tt, input at vcm, codes 31/32/33: 1.25 mV +/- 20 % a code, sign as stated; fused code at every corner; logic bench sweeping offsets over +/-40 mV | `dacstep` (project rows dac_step_lo, dac_step_hi), `trim`; DAC block bench `trimdac` | At every corner through the whole filter: 31 -> 32 reads 1.18 to 1.22 mV, 32 -> 33 1.20 to 1.24 mV, a code up moves the output down as cells/trimdac.spice states; DAC block: DNL sigma 0.013 LSB over 20 seeds, 86 to 114 fF on the summing node. Fused code at other corners and the logic bench's sweep: not built yet (S1, trim_rtl) |
| R2 phase margin in the hold phase | loop bench, integ1 in both phases with real loads, the minimum; integ2, integ3 and the CM loops printed; a small charge step in ph1 overshoots <= 10 % | `loop` (pm_ph1_deg, pm_ph2_deg, pm_deg) | integ1: least margin 69.0 deg (ss_hot), always in the hold phase ph1 (69.0 to 71.3 deg; transfer phase 83 to 92 deg). integ2, printed: 73 to 79 deg in its transfer phase, 54 to 57 deg in its hold phase in this harness, where V2 drives no load (in the macro C6 and C11 load it in that phase); integ3's and the CM loops' margins and the ph1 charge-step overshoot are not run yet (pending: cm_loop_margin) |
| R3 the AC loop bench had no operating point | bench-only bleeds; the operating point printed beside the clocked transient's, within 10 mV, or no margin | `loop` (op_err_mv; benches/post_loop.py refuses a margin beyond 10 mV) | The bench refuses a margin beyond 10 mV (seen: 80.9 mV before the references were buffered, 22.6 mV at ss_hot with a 1 Gohm bleed). Now 4.0 mV at tt and 6.5 mV at ff_cold; without the bleeds the frozen phases had every switch open and no margin was printed |
| R4 switch resistance at ss_cold, input-pair headroom | .dc of each switch type over its range at ss_cold, tt, ff_cold; integ at ss_cold | `switches` (ron_max_kohm, project row switch_ron) | Ron at most 0.87 kohm (tgate at ss_cold), nsw 0.74 kohm (ss_hot), bootstrapped switch 0.63 kohm (ss_hot): Ron x 1 pF <= 0.87 ns at every corner; integ at ss_cold settles in 22.8 ns |
| R5 transfer window | integ prints window_ns beside settle_ns at every corner, with 48 % duty in a crossing run; the error at the early-phase edge | `integ` (window_ns, err_window_pct), `clk_phases` (window_ns at 48 % and 52 % duty) | clk_phases at 48 % and 52 % duty: window at least 45.01 ns (ss_hot), gap at least 1.51 ns (ff_cold); integ at 50 % duty: window 47.0 to 48.1 ns, error at the early phase's fall at most 0.07 % of the step |
| R6 settling needs a true final value; a stuck integrator must fail | final value from a transfer phase held 1 us; no value unless the step is within 5 % of the ratio; tests with a flat trace and a stuck amplifier | `integ`; tests/test_measure.py (test_settle_refuses_flat_stuck_and_unsettled) | tests pass (flat trace, stuck amplifier, swapped sign, unsettled, initial value before the edge); integ settles in 9.6 to 22.8 ns over the corners, step within 1.2 to 4.5 % of the ratio. The opened-bias run at ss_hot comes with the planted circuit fault (pending) |
| R7 the ADC's sampling instant at the macro's ports | tone at tt with the ADC on smp; gain and THD as without the ADC | `tone` (the ADC model samples on smp and reads its held capacitors) | tone at tt with the ADC on smp, sampled on its bottom plates: -6.03 dB, THD -82.6 dB. The comparison with an ADC clocked from CLK is not run yet |
| R8 noise budget | a noise-budget script over 0 to 500 kHz with every term, against .noise of one integrator; the model's SNDR | not built yet (the model and its noise budget come with the real-number model) | pending |
| R9 CI time | each bench's CPU time at tt (doc/bench-times.md) and CI's whole run time; <= 200 core-minutes | doc/bench-times.md | one whole signoff run: 40 min on 8 cores, 228 core-minutes against 200: not met yet (doc/bench-times.md) |
| R10 a 20 MHz clock and the prefilter | clk20 and tone at ss_hot | not built yet (the 20 MHz mode) | pending |
| S1 fused code and temperature drift | trim at 27 C and 1.8 V, hold the code, report the offset at each corner's supply and temperature; a drift budget within 2 mV | not built yet | pending (signoff/pending: trim_drift) |
| S2 the ADC samples after the output's valid phase | smp falls before ph1e by an allowance; gain, THD and offset from the voltage held on the ADC's capacitors after smp opens | `clk_phases` (smp_margin_ns >= 1 ns at every corner); `tone`, `response`, `trim`, `dacstep` read the ADC's held samples | smp falls 1.21 to 2.39 ns before ph1e over the corners; every top-level figure is read from the ADC model's held capacitors |
| S3 trim DAC loading and its +/-40 mV range | vtrimp - vtrimn near 0.45 V with series attenuation; print and check the step and both range ends at every corner | cells/trimdac.spice (0.45 V, attenuating capacitor); `trimdac`; `dacstep` (dac_range_lo_mv, dac_range_hi_mv) | Vr = vcm/2 = 0.45 V from buffered references, the array attenuated by 107.5 fF: 86 to 114 fF on the summing node (3 to 4 % of C7); steps as R1; the range ends read +38.2 to +39.5 mV (code 0) and -36.7 to -38.0 mV (code 63) over the corners, printed. A 6-bit DAC of 1.25 mV reaches +40/-38.75 mV nominally, so the range falls short of +/-40 mV by up to 3.3 mV at ff_cold; that shortfall is listed (dac_range) |
