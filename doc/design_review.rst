KORUND-LADDER review table
==========================

Each finding of the design reviews has a row here: the plan's review (R1 to R10), a second review of the plan (S1
to S3), the review of the first landing (L1 to L11) and the review of the trim DAC's larger attenuating capacitor
(D1 to D6), a change of capacitor size reviewed before it landed. A row gives the failing case, its severity, the fix or the
reason for none, and the test or run that covers it with its result. Figures are from the schematic unless a row
says otherwise; "CI run" is the clean-clone run of ``.ci/run`` named in the README, and a bench named alone is
``signoff sim signoff/korund.toml BENCH`` at the corner given. Severity: high (a binding row fails or cannot fail),
medium (a margin or a measurement is wrong), low (a figure is misread or unproven).

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 24 18 24

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
     - Result
   * - R1
     - The trim DAC's charge per LSB was doubled and the trim residual and drift did not add up.
     - high
     - 1.25 fC per side per LSB planned; series-attenuated array on buffered references from a divider of vcm;
       reset code 32; the LSB later raised for the range (L6).
     - ``dacstep`` (rows dac_step_lo, dac_step_hi) at every corner; ``trimdac`` (dac_dnl, 20 seeds); ``trim``
       (offset_trimmed, 20 seeds); ``drift`` (offset_drift).
     - CI run: dac_step_lo 1.345 to 1.399 mV (met); dac_step_hi 1.345 to 1.397 mV (met); dac_dnl 0.9535 to 1.004 (met); offset_trimmed -0.02266 to 1.364 mV (met); offset_drift 0.9014 to 1.224 mV (met).
   * - R2
     - Phase margin planned in the transfer phase, where the hold phase is the worse loop.
     - high
     - The least margin of both phases with real loads; every other loop printed beside it.
     - ``loop`` (ota_pm); ``stability`` (integ2, integ3, CM loops, bias loops, charge-step overshoot).
     - CI run: ota_pm 73.44 to 75.63 deg (met); integ23_pm 74.51 to 79.41 deg (met); charge_step_os 0.0001351 to 0.0005655 % (met); cm_kick 0.3768 to 3.403 % (met); cm_recovery 2.588 to 2.731 periods (met); bias_loops 2.611 to 7.06 % (met).
   * - R3
     - The AC loop bench had no DC operating point.
     - medium
     - Bench-only bleeds; the frozen operating point compared with the clocked one within 10 mV.
     - ``loop`` (loop_op); ``stability`` (its own op_err_mv); tests of post_loop.
     - CI run: loop_op 3.766 to 4.118 mV (met); stability_op 3.844 to 4.124 mV (met).
   * - R4
     - Transmission gates at 0.9 V do not conduct at ss_cold; the input pair's headroom.
     - high
     - lvt gates and a bootstrapped input switch on the signal side; NMOS switches at vcmi = 0.5 V on the
       virtual-ground side; pfet_01v8_lvt input pair.
     - ``switches`` (switch_ron) at every corner; the crossings.
     - CI run: switch_ron 0.317 to 0.865 kohm (met); bootsw_stress 1.82 to 1.935 V (met).
   * - R5
     - The transfer window can be shorter than 45 ns.
     - high
     - Gap and skew trimmed in clkgen; 50 +/- 2 % duty stated.
     - ``clk_phases`` (clk_gap, clk_window at 48 and 52 % duty); ``integ`` (integ_window).
     - CI run: clk_gap 1.513 to 2.457 ns (met); clk_window 45.01 to 45.98 ns (met); integ_window 46.97 to 48.15 ns (met).
   * - R6
     - settle_ns had no true final value, and a stuck integrator could pass.
     - high
     - The final value from a transfer phase held 1 us; no settling time unless the step is within 1 % of the
       capacitor-ratio prediction (L2).
     - ``integ``; tests of measure.settle (flat, stuck, swapped, kicked, NaN).
     - CI run: settling 13.75 to 28.39 ns (met); integ_step_ratio -0.594 to -0.4878 % (met).
   * - R7
     - The ADC's sampling instant was not at the macro's ports.
     - high
     - The macro exports smp; the ADC model and the comparator's strobe take their timing from the macro.
     - ``tone`` at tt with the ADC on smp and once on CLK.
     - CI run: thd -83.04 to -77.4 dB (met); gain_100k -6.27 to -6.202 dB (met). With the ADC on CLK (hand run, doc/hand-runs.md) the gain read 0.45 dB low and THD 7 dB worse.
   * - R8
     - The noise budget left out terms that decide the stretch SNDR.
     - medium
     - A noise-budget script over 0 to 500 kHz with every term (model/noise_budget.py, product code with tests),
       its OTA terms scaled by .noise of integ1 frozen in its transfer phase; its per-period terms set the
       real-number model's seeded noise. The capacitors stay as they are: 66 dB would cost about 7.2 mW.
     - ``model`` (sndr_model, the model's own SNDR on a long 100 kHz record; noise_check_ratio); tests of the
       budget.
     - CI run: sndr_model 63.13 to 65.43 dB (stretch, unmet at tt, ss_hot, ss_cold, ff_cold).
   * - R9
     - CI time had no budget; the estimate was about 300 core-minutes.
     - medium
     - A time table per bench from the CI run; levers taken where a figure moves by less than a tenth of its
       margin.
     - doc/bench-times.md from the CI run.
     - Unmet: 350 core-minutes and 58.5 minutes on 8 cores in the CI run, 442 and 74.8 in a repeat
       (doc/bench-times.md); pending as ci_time.
   * - R10
     - A 20 MHz clock keeps the SC ratios but not the prefilter: its loading doubles to 3.1 % at tt and 4.0 % at
       ss_hot, and the 200 kHz gain reads -6.397 and -6.492 dB against -6.32 dB.
     - medium
     - None in this landing: a prefilter of 330 ohm and 80.6 pF for both clocks (no mode pin, 0.027 mm^2 more MIM)
       reads -6.284 dB at ss_hot with the clk20 deck, and waits for its own review. Settling in the 22 ns window is
       not the cause (what integ2 samples is within 0.07 % at ss_hot). At 20 MHz clk20.sp sets the ADC model's
       reset delay (10 to 17 ns after smp falls at every corner), and the plates are read at 6 ns, as at 10 MHz.
     - ``clk20`` at every corner (CI run); the integ bench at a 50 ns clock by hand; the clk20 deck with that
       prefilter at ss_hot; tests of post_adc's clk20 mode.
     - CI run: clk20_gain -6.399, -6.492, -6.469 and -6.333 dB at tt, ss_hot, ss_cold and ff_cold (missed, stretch);
       clk20_atten 37.67 to 41.28 dB (met). -6.284 dB at ss_hot with the proposed prefilter (what-if run).
   * - S1
     - The fused code's offset over temperature and supply was not shown.
     - high
     - A drift bench: each seed trimmed at 27 C and 1.8 V with the corner's process, the code held at the
       corner's supply and temperature; a drift budget in the design notes.
     - ``drift`` (offset_drift, two seeds at ss_hot, ss_cold, ff_cold); ``make drift-seeds`` (20 seeds at each,
       doc/hand-runs.md).
     - CI run: offset_drift 0.9014 to 1.225 mV (met); 20 seeds: all 60 within 2 mV, worst 1.73 mV at ss_cold. The
       trimmed offset moves by 9.4 % of the offset before trim at ss_cold, more than the drift share of the budget
       for offsets over 2.7 mV (design notes, note 56).
   * - S2
     - The ADC could sample after the output's valid phase.
     - high
     - smp falls before ph1e by at least 1 ns; every top-level figure read from the ADC model.
     - ``clk_phases`` (smp_margin).
     - CI run: smp_margin 1.209 to 2.385 ns (met).
   * - S3
     - The trim DAC's loading and its +/-40 mV range.
     - high
     - Vr = vcm/2 from buffered references; the array attenuated by a series capacitor; LSB raised (L6).
     - ``dacstep`` (dac_range_lo, dac_range_hi gate at 40 mV); ``trimdac`` (lsb, carries).
     - CI run: dac_range_lo 43.01 to 44.61 mV (met); dac_range_hi 41.65 to 43.22 mV (met).
   * - L1
     - THD at ff_cold was made by the ADC model's read (charge of the top-plate gate), not by the filter.
     - high
     - The ADC model converts the charge on its isolated bottom plates, read 6 ns after smp falls with its top
       plates at vcm, over the gain of a second copy of the model that samples a known signal.
     - ``tone`` at every corner (thd_db from the samples, thd_out_db from the outputs 1 ns before smp falls);
       the ADC model alone at ff_cold.
     - CI run: thd -83.04 to -77.4 dB (met); adc_model_thd -105.9 to -76.29 dB (met).
   * - L2
     - The integrator step's initial value was read inside a kick (+4.45 % at ff_cold).
     - medium
     - Initial value read 1 ns before ph1e falls; guard tightened to 1 %.
     - ``integ`` at every corner; a unit test with a kick at ph1's fall.
     - CI run: integ_step_ratio -0.594 to -0.4878 % (met).
   * - L3
     - The start-up row passed a bias that starts and collapses.
     - high
     - No start time unless every branch is still past its threshold at the end of the run.
     - ``startup``, ``startup_en``; a unit test of a branch that falls back.
     - CI run: startup 0.6891 to 1.425 us (met); startup_enable 1.115 to 1.649 us (met).
   * - L4
     - The start-up benches used ideal CMFB phases, an ideal C7 and one OTA's load on the bias.
     - medium
     - Start-up of the bias with all its real loads, clocks from clkgen, kit capacitors.
     - ``startup``, ``startup_en`` at every corner.
     - CI run: startup 0.6891 to 1.425 us (met); startup_enable 1.115 to 1.649 us (met).
   * - L5
     - offset_trimmed could not fail: the model's swap cancelled the comparator exactly, no noise, one strobe a
       decision, and the transistor trim never ran.
     - high
     - The comparator's thresholds measured behind its swap gates in both states (coarse and fine ramps), seeded
       per-strobe noise sized from .noise of the comparator, three windows (32 cal low, 32 cal high, 33 cal
       high), each decision the majority of nine strobes in the controller.
     - ``trim`` (20 seeds); ``make trim-transistor`` on seeds 1 and 2 beside the model's codes.
     - CI run: offset_trimmed -0.02266 to 1.364 mV (met); cmp_noise 0.2184 mV (printed); cmp_offset_sigma 4.414 mV (met). make trim-transistor on seeds 1 and 2 beside the model's codes: doc/hand-runs.md.
   * - L6
     - The trim DAC could not reach +/-40 mV (36.7 mV at ff_cold).
     - high
     - The attenuating capacitor from 107.5 to 123.2 fF: LSB 1.12 times larger.
     - ``dacstep`` (dac_range_lo, dac_range_hi at least 40 mV, steps 1.0 to 1.5 mV) at every corner.
     - CI run: dac_range_lo 43.01 to 44.61 mV (met); dac_range_hi 41.65 to 43.22 mV (met); dac_step_lo 1.345 to 1.399 mV (met); dac_step_hi 1.345 to 1.397 mV (met).
   * - L7
     - The comparator's reset kick reached V3 while integ2's C9 sampled it (the strobe ended on smp).
     - medium
     - The strobe is ph1 and cmp_clk, so it ends after ph1e has fallen.
     - ``trim`` (its cal windows run with the comparator strobing every period).
     - CI run: offset_trimmed -0.02266 to 1.364 mV (met).
   * - L8
     - m= alone gave the MIM arrays and gates one unit's mismatch sigma.
     - medium
     - mult=N (MOS) or mf=N (cap_mim_m3_1) beside every m=N of a kit device.
     - The mismatch rows (20 seeds).
     - Done in every cell and bench; the mismatch rows of the CI run carry it.
   * - L9
     - The bootstrapped switch's margins lacked its well capacitances.
     - medium
     - The boosted and isolated-well nodes carry their well capacitances, estimated from integ1's drawn wells
       (the wrapper ``bootsw``).
     - ``switches`` (switch_ron, bootsw_stress) at every corner.
     - CI run: switch_ron 0.317 to 0.865 kohm (met); bootsw_stress 1.82 to 1.935 V (met).
   * - L10
     - Measurement functions without known-answer, both-orders or garbled-input tests.
     - medium
     - Tests for every function named, in tests/ with inputs in tests/cases/.
     - ``make unit``.
     - 201 tests passed in the CI run (make unit).
   * - L11
     - The transistor response strayed from the ideal of its own capacitors by up to 0.8 dB at 2 MHz.
     - medium
     - None needed in the circuit: the gaps are shown beside the ideal response of the realised capacitors with
       the prefilter at each corner, and explained in the design notes.
     - ``tone`` and ``response`` at every corner against model/ladder.py with the prefilter at that corner
       (doc/hand-runs.md).
     - Gaps at 500 kHz and 2 MHz within 0.1 and 0.5 dB; at 100 kHz 0.11 to 0.12 dB, explained in note 53 (doc/hand-runs.md, response of the first CI run of 2026-12-24).
   * - D1
     - The 1.5 mV step limit is met only on an extraction that adds about 60 fF across each 10-unit MIM branch of
       integ1; a hand extraction of one unit finds 4.1 of its 4.6 fF plate-to-plate term to be metal4 over metal3,
       which the MIM plate shields on silicon. With it removed, the step with Ca at 134.5 fF reads an estimated
       1.47 to 1.51 mV at ss_hot.
     - high
     - Ca at 132.9 fF (W = L = 8.00 um) in place of the 134.5 fF first proposed: an estimated 1.46 to 1.50 mV at
       ss_hot without the term, about 1.44 mV with it, and 40.8 mV at ff_cold as ``dacstep`` reads it. The
       extraction is signoff's and is not changed; the bias is written down in the design notes (notes 51, 53).
     - ``dacstep`` (dac_step_lo, dac_step_hi, dac_range_lo, dac_range_hi) at every corner in the CI run.
     - CI run: dac_step_lo 1.345 to 1.399 mV (met); dac_step_hi 1.345 to 1.397 mV (met); dac_range_lo 43.01 to 44.61 mV (met); dac_range_hi 41.65 to 43.22 mV (met).
   * - D2
     - ``dacstep`` reads its range windows 2.2 us after an 80 mV step while the filter still rings: 30.3 steps for
       31 at the code-63 end, and the code-32 window carries the 31-to-32 overshoot (step_lo 2 % high).
     - medium
     - Each code is now read over its last 0.8 us, 4.5 us after its step (a run of 26.7 us instead of 16.5); its
       largest time step of 5 ns, taken at the same time, keeps the run about as long as before.
     - ``dacstep`` at tt and ss_hot with the new windows (hand runs), then the CI run; tests of post_dacstep with
       10 mV of ringing for 4.2 us after each step.
     - CI run: dac_step_lo 1.345 to 1.399 mV, dac_step_hi 1.345 to 1.397 mV, dac_range_lo 43.01 to 44.61 mV,
       dac_range_hi 41.65 to 43.22 mV (all met). At tt step_lo read 1.411 mV and range_hi 41.65 mV with the old
       windows, 1.374 and 42.48 mV with the new (hand runs).
   * - D3
     - The trimdac bench's charge tolerance (1e-17 C) reads the 47-to-48 step 11 % high at ff_cold, and its comment
       claimed 0.01 LSB.
     - medium
     - The comment now gives the accuracy that a finer run shows; the finer options (3.5 times the time of 20
       seeds) wait for CI's time.
     - ``trimdac`` at tt and ff_cold beside a run with chgtol 1e-18, reltol 1e-4 and 0.1 ns steps (review runs).
     - dac_dnl keeps its 0.5 LSB bound with the error inside it (CI run).
   * - D4
     - The drift budget took quantisation from the largest step at any corner and had no term for the DAC's gain
       change at a held code: +20.8 mV trimmed to code 46 ends at 2.08 mV at ff_cold with the noise share.
     - low
     - Quantisation from the trim at 27 C (1.42 mV), a DAC gain-drift share, and the budget's range of filter
       offsets (6 mV) stated in the design notes; trim_rtl's limit follows.
     - ``trim_rtl`` (its limit is quantisation plus comparator noise); a case file at the largest LSB.
     - CI run: trim_logic 0 (met).
   * - D5
     - Capacitances in trimdac's comments and in the dac_switches deck no longer matched the netlist (716, 110 and
       99 fF for 742, 136 and 117 fF).
     - low
     - Corrected in both.
     - ``dac_switches`` at ss_cold (review run: largest R C 0.62 ns, under 1 ns).
     - Done.
   * - D6
     - Design note 51 misread note 38 (40.7 mV was the code-63 end, not 42.5 mV).
     - low
     - Corrected.
     - None beyond D2.
     - Done.

