# Design notes

Each design failure met while building KORUND-LADDER: its symptom, cause and fix, and the run that showed it.
Runs are `signoff sim CONFIG BENCH --corner C` from the project's root unless said; all are schematic.

## OTA, CMFB and bias (cells/ota.spice, cells/cmfb.spice, cells/bias.spice)

1. **A0 only 60 dB with the first folded cascode** (`ota_ac` at tt, a0_db 60.1). Cause: the lvt pair at L = 0.35
   has about 4 kohm of output resistance and sat directly on the folding node. Fix: input cascodes with their gate
   on vss and the pair at L = 0.5 (65.1 dB), then sinks at L = 2 (70.3 dB).
2. **Input cascodes in triode at ss_hot** (Vds 0.18 V against a Vdsat of 0.20 to 0.29 V, an operating-point deck at
   ss_hot). Cause: too high a current density, and a long diode for vbnc let the folding node wander from 0.14 to
   0.36 V over corners. Fix: cascodes at L = 0.5 and 1.5 uA/um; vbnc and vbpc from a diode-connected cascode finger
   over a res_high_po, so the sink's Vds is Iu R, about 0.26 V, and follows Vdsat.
3. **Hold-phase margin fell to 55.9 deg at ss_hot** with L = 2, 240 um sinks (`ota_ac`, all corners). Cause: the
   folding node's capacitance. Fix: 180 um sinks and 0.6 pF of output compensation, which slows the hold loop
   while the transfer time constant stays at or under 3.9 ns.
4. **gm 1.85 mS at ss_hot** with the first core resistor (operating-point deck at ss_hot). Cause: a constant-gm
   core's gm follows 1/R, and res_high_po is 14 % high at the slow corner. Fix: the core resistor from 12.9 to
   10.2 kohm (Iu +12 %).
5. **Output common mode 28 mV off in the AC bench** (`ota_ac` at tt, 0.872 V). Cause: a 10 Gohm bleed on the cmfb
   node is weaker than junction leakage. Fix: 10 Mohm on that node (bench only).
6. **CM recovery read 9 to 19 cycles** (`ota_step` at ss_cold and ff_cold). Cause: the run started with both phases
   low, so Cs was undefined, and a plain 2 mV band caught switching ripple. Fix: start in ph2 with a set CM error,
   and sample at the end of each ph1: 3 cycles at every corner.

7. **vcmi 85 mV high for the whole of every bench.** Symptom: `loop` at tt refused its margins, the frozen operating
   point 80.9 mV from the clocked one, with vcmi at 0.584 V in the clocked run. Cause: vcmi came from a 22 kohm
   divider tap with 10 pF (tau 0.22 ms); the first cycles after start-up kick it by charge sharing with the plates
   of the filter's reset switches, and it takes about a millisecond to come back. Fix: buffered references in bias
   (a follower with current-mirror feedback and a parallel sourcing follower for vcmi, held on the divider tap by a
   replica and a small amplifier; the same for vtrimn; a complementary follower for vtrimp): vcmi within 2 mV 0.16
   to 0.66 us after the supply ramp (`bias_refs`, `startup`).
8. **Reference buffers rang.** Symptom: an 18 mV error on vtrim at tt, ringing near 40 ns (`bias_refs`). Cause: flipped
   voltage followers fed with 2 to 5 uA and a compensation cap on their internal node, which then slewed slowly.
   Fix: a diode and mirror copies at that node, leaving one dominant pole at the output.
9. **vtrimp stuck at 0.727 V.** Cause: a pfet_01v8 pass device, whose threshold near 1 V left no headroom. Fix:
   pfet_01v8_lvt (an operating-point deck).
10. **The trim DAC's mid-scale step was 0.70 mV** instead of 1.25 mV through the whole filter (`dacstep` at tt, before
    the buffered references). Cause: the trim references' source resistance (a divider tap) let the array's
    code-dependent charge pull them. Fix: the buffered references above.

## Clock generator (cells/clkgen.spice)

First version (208 MOS devices):
11. **No phase ever started.** Symptom: every phase stayed low (node dump of a clock-generator debug deck at tt).
   Cause: the rise-delay cell had three inversions and inverted its input. Fix: two output inverters.
12. **Phases on the wrong clock level.** Symptom: ph1 ran while CLK was low and the enable flip-flops took rising
   edges. Cause: the core clock taps were swapped. Fix: taps exchanged; ph1 now runs while CLK is high.
13. **Runt pulse after enable.** Symptom: a 5 ns ph2 pulse after `en` rose (first_ns = 4.86 in `clk_phases` at tt).
   Cause: the synchroniser's master latch cleared through a NOR with rst, which stores a 1. Fix: a NAND with rstb.
14. **Complement skew narrowed the gap** to 1.14 ns at ff_cold (`clk_phases`): complements driven through a
   transmission gate lagged 0.14 ns on their switch-off edges. Fix: resized; 0.1 ns was left at the ss corners.
15. **Gap and window missed narrowly**: window 44.76 ns at ss_cold and 44.98 ns at ss_hot with 48 % duty (target 45),
   gap 1.48 ns at ff_cold (target 1.5) (`clk_phases`). Cause: the gap grew 1.6x from ff_cold to ss_cold. This, and the
   generator's weight in every top-level run (208 of 697 devices), led to the second version.

Second version (89 MOS devices: delayed clocks from a resistor and MIM, one NOR3 core a side with a poly-resistor
rise delay, one reader a side for early and late phases, feedback from one stage before the final drivers, three
set-latches for the enable):
16. **Slow late-complement edge** (0.98 ns at tt): the large ph1b driver read the slow early-advance edge directly.
   Fix: a small stage between.
17. **Early phases rose 0.4 ns after the late ones**: separate readers, one fast and one slow. Fix: one shared reader.
18. **Gap spread 1.7x from ff_cold to ss_cold**: the reader trailed the slow edge by 0.4 to 0.8 ns at ss_cold. Fix: a
   rising slow edge, a large reader on a light load, an NMOS gate capacitor: the RC part now spreads 1.2x.
19. **ss_hot became the worst corner** (window 44.90 ns): the poly resistor's corner and temperature coefficient move it
   1.44x from ff_cold to ss_hot. Met by removing skews instead (complement alignment, early advance of 0.31 ns at
   ff_cold, both sides' windows balanced at the ss corners): gap 1.513 ns at ff_cold, window 45.012 ns at ss_hot
   (`clk_phases`), both with margins of about 12 ps. At ff_cold side 1's early phases rise 5 ps after its late ones.
20. **Early-complement rise of 1.03 ns at ss_cold** after its driver was weakened for alignment. Fix: a stronger driver
    (5.8 um), with the true early phase's fall brought forward instead.

## Switches (cells/bootsw.spice, cells/tgate.spice, cells/nsw.spice)

21. **Bootstrapped switch over-stressed at turn-on.** Symptom: gate to vout reached 2.04 V at tt with vout 0.5 V
   away from vin (`switches`). Cause: the gate boosted before vout followed. Fix: a slower bottom-plate switch
   (0.42/1.5 um); the worst terminal pair is now 1.90 V at ff_cold.
22. **Switch bench DC point.** Symptom: vmax read 61 V. Cause: the +/-2 uA test current had no DC path. Fix: a 1 Gohm
   bench bleed; its error cancels in the +/- difference.

## Comparator and trim DAC (cells/comparator.spice, cells/trimdac.spice)

23. **Comparator hysteresis.** Symptom: +/-1 mV decided wrongly at every common mode (exploration runs). Cause: the
   StrongARM outputs drove NAND latch inputs directly, whose load depends on the stored state. Fix: an inverter on
   each output, then a NOR SR latch.
24. **Comparator kickback.** Symptom: 75 mV on the evaluate edge, 60 to 95 mV on reset, through 1 kohm. Fix: a weaker
   tail (1/0.5) and weaker precharge devices: 24 mV and 7 mV, at 1.7 ns decision time at ss_cold (was 0.95 ns).
25. **False comparator offset from the simulator.** Symptom: the input ramp gave -22.6 mV on the nominal comparator
    (`comparator` at tt). Cause: a 1 ns maximum time step let the latch flip on a numerical glitch. Fix: 0.2 ns.
26. **DAC charge moved with the time step.** Symptom: up to 0.4 fC of change and a DNL of 0.14 LSB (`trimdac`). Cause:
    ngspice's default charge tolerance, 1e-14 C, is about 8 LSB. Fix: `chgtol=1e-18 reltol=1e-4` in that bench, later
    eased to `chgtol=1e-17` for CI's time; the bench's first lines give what that costs in accuracy.
27. **DAC switch resistance.** Symptom: Ron x C of 1.4 to 1.8 ns at ss_cold (`dac_switches`). Cause: lvt NMOS at L =
    0.15 conducts less than at 0.35, and the low bits had minimum gates. Fix: lvt NMOS at L = 0.35, widths scaled with
    the bit.

Second version of the trim DAC (72 MOS devices instead of 202: each bottom plate tied by a static transmission-gate
pair, chosen by its bit, to one of two lines shared by both sides that toggle between the references each phase):
- **Larger reference draw.** Symptom: vtrimp supplies 6.5 uA on average against 5.4 uA before (0.33 pC an edge
  instead of 0.27), from a DAC current-draw deck. Cause: the lines carry the junctions of all twelve pairs and
  their wiring. Accepted: each line carries exactly 64 units whatever the code, so the draw no longer depends on it;
  the buffered references hold Vr at 448 mV at the ADC's samples.
- **Sensitivity to a weak reference.** With a 10 kohm reference Vr falls to 400 mV, the LSB 4 % and the mid-scale
  DNL reads -0.077 LSB (a DAC deck with 10 kohm references): the middle node floats in ph2, so the charge drawn is
  quadratic in the code. No change in the DAC: the references must settle within about 6 ns, as the buffered
  references in bias do.

## Benches

28. **The frozen loop had every phase low.** Symptom: `loop` at tt refused its ph2 margin: "ph2e is low in the
    frozen operating point". Cause: the clock generator's enable flip-flops hold their state only while clocked;
    a DC solution with CLK held finds them cleared (a .nodeset on every latch node did not steer it). Fix: a
    bench-only 2 kohm pull-up on the last flip-flop's output in the loop bench.
29. **The frozen operating point was 32 mV off the clocked one.** Symptom: `loop` at tt, ph1: output common mode
    0.866 V frozen against 0.899 V clocked (R3's check refused it). Cause: the CMFB's control node was fed through
    10 Gohm, and the off lvt switches of the CMFB leak more than that carries. Fix: 10 Mohm (the differential loop
    does not see it); the two operating points now agree within 6.4 mV.
30. **The ADC model reset its capacitors as it sampled.** Symptom: `tone` at tt read a gain of -40.9 dB while the
    outputs swung 0.25 V (a debug run saving the outputs). Cause: three inversions in the ADC model's reset delay
    made the reset start at the fall of smp instead of 10 ns later. Fix: two inversions.
31. **Bench run time.** Symptom: `integ` took 8 min at tt with a 0.05 ns time step (155 000 points). Cause:
    ngspice's largest step defaults to the printing step. Fix: 0.25 ns; settle_ns moved from 17.04 to 16.94 ns.
32. **The ADC model added 0.3 dB of gain.** Symptom: `tone` at tt read -5.86 dB from the ADC's samples while the
    outputs themselves (read 1 ns before smp falls) gave -6.16 dB (a debug run saving both). Cause: the ADC model's
    top-plate transmission gate opened last and its signal-dependent channel charge landed on the sample. Fix: the ADC
    model samples on its bottom plates, which open first: `tone` now reads -6.03 dB, THD -82.6 dB.
33. **The trim's offset seemed to depend on cal by up to 1 mV.** Symptom: in `trim` at tt the offset at code 32 with
    cal low (read at 3 to 3.5 us) and with cal high (5 to 5.5 us) differed by -1.0 to +0.6 mV over four samples.
    Cause: not cal but time: a rerun of one sample with cal held low read the same -0.607 mV at 4.5 us; the output was
    still settling from the start-up transient (-4.4 mV at 2 us). Fix: offsets are read after 5.2 us.
34. **The trim DAC's steps read 0.88 and 1.21 mV** in `dacstep` at tt, whose steps were taken between windows 11 us
    apart. Cause: the same settling, read into one of the windows. Fix: each step is read between neighbouring
    windows (32 -> 31 -> 32 -> 33), all after 6.7 us.
35. **settle_ns refused at ff_cold**: "the step is 0.2405 V where the capacitor ratios give 0.2705 V" (`signoff run`,
    integ at ff_cold). Cause: the initial value was read at the half-swing of ph2's rise, but the switches conduct
    well before it, and at ff_cold V1 had already moved 11 % of its step. The trace itself held the right step
    (0.2704 V). Fix: the initial value is read 1 ns before the first of ph2 and ph2e rises (measure.settle takes a
    `before` time); the settling time still counts from the later rise. Open: read so, the step exceeds the ratio's
    prediction by 1.2 to 4.5 % over the corners (4.5 % at ff_cold, against a bound of 5 %); the cause is not yet found.
36. **The loop bench's frozen operating point was 9 to 23 mV off** at tt, ss_hot and ff_cold (`signoff run`, loop).
    Cause: with the clock running, switch charge leaves the summing nodes 1 to 8 mV off vcmi, and at ss_hot leakage
    overpowered a 1 Gohm bleed. Fix: 100 Mohm bleeds to the common-mode level that the summing nodes hold at the end
    of that phase in the bench's own clocked run, and pull-ups on the new clock generator's enable latches: 4.0 and
    6.5 mV at tt and ff_cold.
37. **THD -57.9 dB at ff_cold** (`signoff run`, tone; -63.5 at ss_cold, -65.2 at ss_hot, -82.8 at tt). The outputs
    themselves, read 1 ns before smp falls, carry HD3 of -73.7 dB at ff_cold; the ADC model's samples carry -58.5 dB
    (a debug run at ff_cold saving both), and the outputs are kicked within 0.2 to 0.5 ns of smp's fall. So the
    distortion enters at the ADC model's sampling instant. Attempt 1: the top-plate switches opened about 0.05 ns
    after the bottom-plate ones (four inverters); a 0.5 ns RC delay instead (attempt 2, `signoff sim ... tone` at
    the four corners) made it worse: -60.7 dB at tt, -60.5 at ss_cold, -57.5 at ff_cold, since the bottom plates'
    parasitic then follows the kicked output for longer. Attempt 1 is kept; the row stays open (signoff/pending).

## Trim, second round (cells/trimdac.spice, cells/korund_ladder.spice, rtl/trim_ctrl.sv, benches/trim_run.py)

38. **The trim DAC fell short of +/-40 mV.** Symptom: 31 steps from code 32 to 63 reached 36.7 mV at ff_cold
    (`dacstep`, first landing), where the MIM corner and the fixed wiring on the middle node give the least step.
    Cause: an LSB of 1.25 mV is exactly 40 mV in 32 steps at typical, with nothing left for the corners. Fix: the
    attenuating capacitor from 107.5 to 123.2 fF (a = 0.168 instead of 0.150), 1.12 times the step: 1.383 mV at
    the output at tt (`trimdac`, 1.408 fC a side), 1.342 to 1.375 mV and range ends of +42.5 and -40.7 mV at ff_cold
    (`dacstep` at ff_cold).
39. **The comparator's reset kick reached V2.** Symptom: the strobe was smp and cmp_clk, and smp falls 1.2 to 2.4 ns
    before ph1e, so the reset edge (7 mV on V3 through the swap gates) came while integ2's C9 still sampled V3.
    Fix: the strobe is ph1 and cmp_clk, so it ends with the late ph1, after ph1e has fallen. The trim bench's cal
    windows run with the comparator strobing every period, so its kick is inside the levels that the search uses.
40. **One strobe a decision left the trim at the mercy of the comparator's noise.** Symptom: .noise of the comparator
    in its integrating phase (the strobe held high, the pair's drains held near mid-swing by noiseless 10 kohm
    loads, the input through a swap gate) gives 10.8 nV/rtHz, 0.218 mV rms over the 500 MHz noise bandwidth of a
    1 ns integration (`trim` at tt, noise_mv), against the 0.06 mV that one strobe a decision needs. Fix: each
    decision of the controller is the majority of the last nine strobes of its 32-period window, which divides
    the noise by about sqrt(2 x 9 / pi) = 2.4, to 0.09 mV. The search's length is unchanged.
41. **The comparator's threshold was known to half a ramp step.** Symptom: with a 0.5 mV step a strobe the nominal
    comparator read -0.23 mV in both swap states (`trim` at tt): the ramp's phase, not an offset, and it moved the
    model's code by 0.16 LSB. Fix: a coarse ramp of 1 mV a strobe over +/-15 mV, then a fine one of 0.05 mV a
    strobe over +/-0.6 mV about each coarse threshold: -0.025 mV nominal, in the same 11.6 us of simulation.
42. **The bits of the trim DAC did not add.** Symptom: with the references from the bias cell, the charge read at
    code 31 lay 0.68 LSB from the sum of the single bits read before it (first version of the new `trimdac` bench,
    codes 0, 1, 2, 4, 8, 16, 31). Cause: not isolated; the references' draw depends on the code and on the code
    before it, so single-bit codes read in a row are not independent. Fix: no summing. The bench reads the steps
    at the three major carries (15 to 16, 31 to 32, 47 to 48) directly, each code held two periods: 1.005, 1.019
    and 1.003 LSB at tt.

## Corners, start-up and measurement, second round

43. **THD at ff_cold was the ADC model's, not the filter's** (note 37). Cause: the model converted the voltage on
    its top plates, and the top-plate gate's channel charge, which depends on the signal, landed on the sample.
    Fix: the model converts what a SAR ADC converts, the charge held on its isolated bottom plates, read 6 ns after
    smp falls, once the top plates are driven to vcm; its gain is taken from a second copy of the model that samples
    a known signal, so the filter's gain is not mixed with the ADC's. The tone bench prints THD from the samples
    and from the outputs read 1 ns before smp falls. `tone` at the four corners, schematic integ1: THD -84.6, -73.8,
    -80.3 and -82.6 dB (tt, ss_hot, ss_cold, ff_cold); the ADC model alone -83.3, -91.4, -79.7 and -102 dB.
44. **The integrator's step was 1.2 to 4.5 % above the capacitor ratio** (note 35). Cause: the initial value was
    read at ph2's rise, where the kick of ph1e's fall still rang on V1. Fix: the initial value is read 1 ns before
    ph1e falls, the guard is 1 %, and a unit test feeds a trace with a kick at that fall. `integ` at the four
    corners, schematic integ1: -0.056 to -0.076 %. With the extracted integ1 it reads -0.54 % at tt (the
    capacitance that the drawing adds at the summing nodes costs loop gain; `integ` at tt on korund.toml).
45. **The start-up row passed a bias that started and collapsed, with a fraction of its load.** Fix: no start time
    unless every branch is still past its threshold at the end of the run; the bias drives all its real loads (three
    OTAs and CMFBs, the buffered references, the trim DAC and the switch gates), clocks come from clkgen and every
    capacitor is the kit's. `startup`: 0.75, 0.85, 1.40 and 0.65 us; `startup_en`: 1.21, 1.44, 1.62 and 1.08 us
    (tt, ss_hot, ss_cold, ff_cold, schematic).
46. **vtrimp rang after a small kick** (`stability`, first version: 13.5 % at tt, 16.4 % at ff_cold). Cause: with
    the output mirror of the super source follower at 4 times its diode, the local loop crossed over near the pole
    that the mirror's gates make at px. A 2 pF capacitor from vtrimp to px damped it, but px then held each DAC dip
    and vtrimp ended every phase 12 mV high. Fix: a mirror of 2 at the same current densities (cells/bias.spice):
    3.7 % in ph1 and 5.4 % in ph2 at tt, Vr within 1.0 mV of vcm/2 at the phase ends.
47. **The bootstrapped switch's margins left out its wells.** Fix: the boosted nodes carry their n-well
    capacitance (an estimate from the drawn well areas, in the wrapper `bootsw`; integ1's drawing carries its own).
    `switches`: Ron and the largest gate voltage recomputed at every corner (switch_ron, bootsw_stress).
49. **The trim run was the longest whole-macro run, and its first window failed at the ss corners when shortened.**
    Symptom: with a 0.5 ns print step and 0.8 us windows ending at 10.5 us, one trim sample took about 9 CPU-minutes
    at tt; a first cut with the code-32 window from 3.9 us read the start-up's ringing (the filter's own modes, a
    2.3 us period under a 0.63 us envelope) at ss_hot and ss_cold. Cause: ngspice's largest time step is the print
    step, so 0.5 ns forced steps on the flat stretches too; the windows had been placed by hand, not from the
    settling trace. Fix (benches/trim_run.py): a 5 ns print step (the clock edges still set the steps where it
    matters; every level moved alike by less than 0.03 mV), and 0.5 us windows placed from the settling trace at
    4.8, 6.3 and 7.9 us, the run ending at 8.4 us: about 4.5 CPU-minutes a sample. The third window still holds
    about 3 % of the code step's overshoot, so lsb_mv reads 0.03 to 0.05 mV high in every sample; offset_after_mv
    moves by at most 0.05 mV a code away from 32, under a tenth of its margin for the samples' codes (32 to 34).
    Runs: `trim` at tt, 2 samples, lsb_mv 1.31 and 1.36 mV, offset_after_mv 0.004 and 0.72 mV; `drift` at ss_hot, 2
    samples, 0.10 and 0.72 mV (schematic, integ1 extracted).

## Drift budget

The trimmed offset must stay within +/-2 mV at every corner with the code found at 27 C and 1.8 V. We share the
2 mV so:

| Part | Share | Source |
|---|---|---|
| Quantisation | 1.42 mV | the rounded mean of two 6-bit searches leaves at most one LSB of the trim at 27 C, at most 1.42 mV settled over the process corners (the slow MIM corner) with the attenuating capacitor of note 51 |
| DAC gain drift | 0.03 mV per code from 32 | the LSB moves -2.2 % to +1.7 % from tt over the corners (`dacstep`), so a code of 32 + k moves the output by up to 0.03 k mV at a held code: 0.13 mV at 4 codes (a 6 mV filter offset) |
| Comparator noise | 0.27 mV | three times 0.09 mV, the noise of one decision (majority of nine strobes of 0.218 mV rms each, `trim`, estimate from .noise) |
| Drift | 0.18 mV | what is left for the offset's change with supply and temperature at a held code; measured over 20 seeds, 0.094 of the offset before trim at ss_cold (note 56) |

The shares hold for filter offsets up to 6 mV before trim (the 20 seeds reach 4.5 mV). A larger offset ends on a
code far from 32, and the DAC's gain drift then grows past its share: a +20.8 mV offset trimmed to code 46 moves
by 0.42 mV at ff_cold at its held code, so such a part can leave 2 mV at the corners. The comparator's own offset
cancels in the mean of the straight and swapped searches and takes no share. The drift
bench reads the last line directly (drift_mv): 0.001 mV for the nominal circuit at ff_cold, schematic.

56. **The trimmed offset moves with the offset before trim at the cold corners.** Symptom: in `make drift-seeds`
    (doc/hand-runs.md) the change from the trimmed offset at 27 C reached -0.56 mV at ss_cold (seed 11) and -0.23 mV
    at ff_cold, against the drift share of 0.18 mV, which the nominal circuit had set (0.001 mV). Cause: the change
    follows each seed's offset before trim: 9.4 % of it at ss_cold, 4.1 % at ff_cold, 0.8 % at ss_hot (straight-line
    fits over the 20 seeds, correlation 0.89 and 0.90 at the cold corners). The DAC's step moves only about 1.5 % from
    ss at 27 C to ss_cold (1.40 mV in the trim bench's room runs, less its 3 % overshoot, against 1.38 mV in
    `dacstep`), so it is the mismatch offset itself that grows at -40 C and 1.71 V; the trim cancels it at 27 C only.
    Consequence: with every share at its worst, the budget holds at ss_cold for offsets before trim up to about 2.7 mV
    (1.42 + 0.27 mV, and 0.03 mV a code plus 0.094 of the offset within the 0.31 mV left). The 20 seeds reach 4.5 mV;
    all 60 samples end within 2 mV (worst 1.73 mV), because quantisation and noise seldom take their whole shares
    together, but a part with a 4.5 mV offset at the worst of quantisation would read about 2.2 mV at ss_cold. Fix:
    none in this landing, and offset_drift is met by every sample run (two a corner in CI, 20 by hand). What would
    close it is a smaller offset before trim (larger input switches and pairs) or a finer step (a seventh bit halves
    the quantisation share), each a change of the architecture for its own review.

## Crossings

48. **The stability bench refused its own operating point at ff_hot_low** (ff, 1.71 V, 105 C; `make crossings`):
    "the frozen operating point is 16.6 mV from the clocked one". Cause: in the clocked run integ3's output common
    mode sat 18 mV below vcm at the end of ph2 (switch charge and hot leakage on the floating CMFB node), while the
    frozen phase fed that node from its ideal law and so held the outputs at vcm. Fix: each CMFB node's feed keeps
    the departure from its law that the clocked run shows at the end of that phase, as the summing nodes' bleeds
    already did: 6.6 mV at ff_hot_low, 3.8 mV at tt (`signoff sim signoff/crossings/crossings.toml stability`).
50. **A charge step into integ3 in ph2 overshot 12.6 % at ss, 1.71 V, -40 C with low MIM and resistors** (`stability`
    on signoff/crossings/crossings.toml, ss_cold_rclow; 5.4 % at ff_hot_low, none at tt and ss_cold). The loops
    themselves were well damped there (integ3's margin 73 deg in ph2, integ2's 91 deg), and the step in ph1 did not
    overshoot. Cause: in ph2, C12 in parallel with C13 makes OTA3's loop the fastest in the macro (148 MHz there);
    the same step pushes V2 down through C11, and V3 had settled before V2 came back, so V2's return carried V3 past
    its final value. Attempts, each a run of that bench at ss_cold_rclow: 100 fF more on V3 (an ideal capacitor): 9.2
    %; 110 fF more on V2 instead: 12.1 % (V2's speed is not the lever); both: 8.8 %; a 7 x 7 um kit MIM on each side
    of V3: 9.6 %. Fix: an 8.5 x 8.5 um MIM on each side of V3 (cells/integ3.spice): 8.2 % at ss_cold_rclow, 2.6 % at
    ff_hot_low, 0.0003 % at ff_cold_rchigh; integ23_pm 73.3, 71.8 and 79.5 deg.

## Trim DAC, third round (cells/trimdac.spice)

51. **The DAC's upper range end missed 40 mV once integ1 was extracted.** Symptom: dac_range_hi read 39.17, 39.85,
    39.16 and 38.36 mV (tt, ss_hot, ss_cold, ff_cold) in the clean-clone CI run of 2026-12-24 (23:14), where the
    schematic integ1 had given 40.7 mV at ff_cold (note 38); every output step fell by 5 to 6 %. Cause: two things
    at once. The code-63 end has only 31 steps, and the DAC's charge lands on integ1's branch capacitors, which the
    extraction makes 6 % larger by a capacitance across each MIM's plates (about 60 fF on each 10-unit branch). And
    `dacstep` reads its range windows 2.2 us after an 80 mV step, while the filter still rings, so it reads 30.3
    steps for 31: settled, the old DAC reached 40.1, 40.8, 40.3 and 39.2 mV, and only ff_cold truly missed (the
    design review's row D1, from the filter's difference equations driven with the bench's code sequence). Fix: Ca
    from 123.2 to 132.9 fF (W = L = 8.00 um, a = 0.179 instead of 0.168), 6.4 % more step: about 40.8 mV at ff_cold
    as the bench reads it, and a largest step of about 1.44 mV at ss_hot, under dac_step's 1.5 mV. The review asked
    first for the bench's windows to wait 4.5 us after each step (its row D2); they came in the next round, paid for
    by dacstep's largest time step of 5 ns, and read range_hi 0.83 mV higher at tt (42.48 mV, hand run). The CI run
    named in the README gives the figures of both.

## The real-number model (model/korund_ladder_model.sv, benches/model_run.py)

The model is one charge equation per integrator and phase, with the capacitor ratios, each OTA's gain and its
compression, its settling time constant in the real transfer window, the prefilter's pole with C4's loading, the
output offset, and seeded noise whose size comes from the noise budget scaled to `.noise` of integ1. The bench
fits every parameter at the corner from a staircase run of the whole macro (the integrators see their real
neighbours, clocks and loads), so a capacitor slip in any integrator moves the model.

52. **The model's gain at 100 kHz read -6.29 dB against the transistors' -6.23 dB** (`model` at tt, the first run).
    Cause: C4's loading of the prefilter was scaled by the prefilter's fitted C over half its drawn C, where both
    MIM halves of the prefilter lie across its outputs, so the model's C4 was 2.05 pF in place of 1.03 pF. Fix: the
    drawn C is the sum of the halves. The model then reads -6.19 dB at 100 kHz, and 0.036 dB above the transistors at
    500 kHz (the same run's records, model rerun).

53. **The transistor gain at 100 kHz lies 0.11 to 0.12 dB under the ideal of the realised capacitors** at every
    corner (doc/hand-runs.md, with integ1 extracted; 500 kHz and 2 MHz lie within 0.09 dB). Cause: the extracted
    integ1's branches are not the drawn ratios. The extraction adds a capacitance across each MIM's plates, about
    60 fF on each 10-unit branch and 175 fF on C7, so the ratios move by a few tenths of a percent; the model
    bench's fit at tt reads C4/C7 0.65 % and C5/C7 0.39 % low and C9/C10 0.83 % high, which together take the DC
    gain down by 0.066 dB, and the three OTAs' finite gain (70.2 dB) takes about 0.03 dB more. A hand extraction of
    one MIM unit (design review, row D1) suggests that most of that plate-to-plate term is metal4 over metal3 that
    the MIM's own plate shields on silicon and that the kit's device model already holds, so part of the gap may be
    the extraction's rather than the circuit's; we have not run a corrected netlist. No fix: the gap leaves
    gain_100k 0.09 dB inside its limit at tt.

55. **The model bench refused ff_cold: "fewer than four points in the settling tail"** (`model` at ff_cold, the
    first run). Cause: OTA2 settles with a time constant near 1.2 ns there, so its tail from 20 % to 0.2 % of the
    step lasts about 5 ns, while the staircase run took steps of up to 5 ns between the clock edges. Fix: the
    staircase run's largest step is 1 ns (the tone run keeps 5 ns); `model` at ff_cold then fits 2.28, 1.16 and
    2.32 ns for the three OTAs, and the clean-clone CI run of a7a5786 met every model row at every corner.

## Noise budget (model/noise_budget.py)

Every term is white once sampled, so each is a variance per clock period that the filter's difference equations
carry to the output, summed over 0 to 500 kHz: kT/C of every branch in both phases and on both sides, each OTA's
noise in its transfer phase as it is left on the integrating capacitor, each OTA's noise in its hold phase as the
next branches (and the ADC on V3) sample it, and the prefilter's resistors folded by C4's sampling. The OTA terms
carry an excess-noise factor that we do not know well, so the budget scales them by `.noise` of integ1 frozen in
its transfer phase: at tt that run gives 158 uV rms on V1 where the budget computes 134 uV, and the OTA terms grow
1.43 times. All of it is an estimate.

At tt the output carries about 113 uV rms in 0 to 500 kHz: kT/C 68 uV, the OTAs in transfer 70 uV, OTA3 in hold
36 uV and the prefilter 2 uV. Against 177 mV rms of full scale that is an SNR of 63.9 dB, and the model's own
SNDR (a long 100 kHz record with the seeded noise) reads 64.0 dB. The stretch SNDR of 66 dB is out of reach as
built. Every term falls as 1/k when every capacitor grows k times with gm grown to keep the settling; with the
transistors' worst THD (-77.4 dB at ss_hot) 66 dB needs k = 1.75, about 1.75 times the capacitor area and the OTAs'
current, and a prefilter of 1.75 times lower R. The supply power would be about 7.2 mW against the 6 mW limit, so we
keep the capacitors as they are and print the stretch row as unmet.

## The trim controller's benches and flow (tb/, flow/)

`trim_rtl` runs the controller against the model with filter offsets swept over +/-40 mV in 0.1 LSB steps (codes 0
and 63 are reached), comparator offsets of +/-10 mV, noise of 0.218 mV a strobe on two seeds, and the fused path at
both ends and mid-scale. A case fails when its trimmed offset exceeds the quantisation and comparator-noise shares of
the drift budget. `reset` holds reset from power-up with the clock stopped and then running, and counts every
unknown output bit. `flow` takes rtl/trim_ctrl.sv through the stock OpenROAD flow on sky130hd with the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries, both outside the macro's own range, a 5 % derate and
the 50 ns period of the 20 MHz stretch clock: no routing violation, 8.03 ns of setup slack and 0.228 ns of hold
slack (`flow`, hand run; the CI run named in the README repeats it).

## 20 MHz clock (benches/clk20.sp)

20 MHz with a 1 MHz corner keeps every capacitor ratio, so the clk20 bench runs the same macro at twice the clock.
We add no mode pin and no second prefilter, since the 20 MHz rows are stretch rows.

54. **clk20_gain missed at 20 MHz** (stretch row). Symptom: with the whole macro clocked at 20 MHz the gain at 200 kHz
    reads -6.397 dB at tt and -6.492 dB at ss_hot against -6.32 dB; the attenuation at 4 MHz is 39.24 and 41.27 dB
    (`clk20` at tt and ss_hot, schematic with integ1 extracted). Cause: the prefilter's loading. Its sampled output
    lies 3.1 % (tt) and 4.0 % (ss_hot) below the bare RC, because each period the input recharges about 1.4 pF (C4 with
    its bottom plate and switch junctions) through R and the source's 100 ohm, and at twice the rate that costs twice
    the gain: 0.27 and 0.35 dB, against 0.13 dB at 10 MHz. The integrators' settling is not the cause: in the 22 ns
    window a full-scale step on integ1 is 0.42 % from its final value at ss_hot, but what integ2 samples is within
    0.07 % of it (the integ bench at a 50 ns clock by hand). Fix: none in this landing, since it changes the
    architecture. A prefilter of 330 ohm and 80.6 pF for both clocks reads -6.284 dB at ss_hot (the clk20 run deck with
    that prefilter) for 0.027 mm^2 more MIM; it waits for its own review. Also found: the ADC model's reset, sized for
    10 MHz, starts 5.9 ns after smp falls at 20 MHz and spoiled the 6 ns read (-0.053 dB and +2.5 dB on the
    attenuation at tt), so the clk20 figures read the ADC at 4.5 ns and refuse a run whose plates move within 0.5 ns of
    that read.
    In the clean-clone CI run of a7a5786 the clk20 run at ss_cold gave no value: the post refused it because the
    ADC model's reference copy missed its known signal by 9.4 mV rms. The benches' ADC model (benches/harness.inc)
    starts its reset from a delay sized for 10 MHz; at 20 MHz the delay's RC never empties within smp's high time,
    so the reset comes early, and at ss_cold it reached the read. Fix: the delay's node is a port of the ADC model and
    its resistor a parameter; clk20.sp empties the node while smp is high and sets 60 kohm, so the reset starts 10 to
    17 ns after the fall at every corner (the ADC model alone at tt, ss_cold and ff_cold), and the plates are read at
    6 ns as at 10 MHz. clk20 at ss_cold then reads -6.469 dB and 41.17 dB, at tt -6.399 dB against -6.397 dB read at
    4.5 ns (`signoff sim signoff/korund.toml clk20 --corner tt,ss_cold`). A first try emptied the node at every clock:
    at 10 MHz it moved tone's thd at tt from -83.04 to -79.35 dB and the ADC model's own from -85.0 to -89.6 dB, whose
    distortion lies near the figure, so the 10 MHz netlists are left as they were (tone at tt after the fix: -83.036
    dB, as in the CI run).

## CI time

The specification's budget for CI is 200 core-minutes in all, 30 minutes on 8 cores. It is not met. The clean-clone
run of 2026-12-25 07:29 UTC (commit 68cf8fc, everything in it) took 350 core-minutes and 58.5 minutes on 8 cores
(`time .ci/run`); the one before it (commit a7a5786) took 748 and 120, partly because other simulations shared the
machine then (doc/bench-times.md gives both, bench by bench). A repeat of the same benches (commit 7d0b3c7) took
442 core-minutes and 74.8 minutes with the same figures: the machine's speed varies by a quarter between runs.

Where it goes. Every bench that holds integ1 simulates its extracted netlist, 766 more capacitors than the schematic,
and that alone more than doubles a run: `integ` at tt took 160 CPU-seconds with the schematic integ1 and 379 with the
extracted one (`signoff sim signoff/korund.toml integ --corner tt`, with and without `--schematic`). The whole-macro
runs at ff_cold take twice as long again as at the other corners (15 minutes for `tone` in the last run, 6.4 at tt),
and they end the run. The twenty trim samples, the six drift samples and the four `dacstep` runs take 140 of the 332
core-minutes of that run's benches.

Attempts, each measured:
1. Fewer devices where the macro's time goes: the clock generator from 208 to 89 MOS devices and the trim DAC from
   202 to 72 (a whole-macro run 31 % shorter, `tone` at tt).
2. Shorter records: the trim's search on the model with the offsets and LSB from a short transistor run (35 to 4.5
   CPU-minutes a sample, note 49), 0.5 us windows placed from the settling trace, and a 5 ns print step there.
3. Runs of printed rows cut: the comparator's noise a strobe (a printed row) is judged at tt only, which drops three
   whole trim runs (25 minutes of wall time in the run of 2026-12-24).
4. ngspice's KLU solver in place of Sparse 1.3 for every whole-macro deck (benches/harness_core.inc) and in integ and
   stability: startup_en at tt 2.8 to 2.2 minutes, integ 4.3 to 3.9, each figure equal to five digits; tone at tt
   gave the CI run's figures (thd -83.036 dB). `.noise` does not run with KLU, so the noise decks keep Sparse 1.3.
5. dacstep's print step, which is also ngspice's largest step, from 0.5 to 5 ns: 8.2 to 5.1 minutes at tt, each
   figure within 0.008 mV, and within 0.002 mV of the CI run at ss_hot and ff_cold. The same step on tone moved the
   ADC model's thd by 4.5 dB and the outputs' by 2 dB at tt, more than a tenth of adc_model_thd's margin at ss_cold,
   and saved 14 %, so tone keeps 0.5 ns; the other decks were left at 0.5 ns. What dacstep saved then paid for its
   windows 4.5 us after each step (review D2), a run of 26.7 us instead of 16.5.

What would meet it. The 332 core-minutes of the last run's benches have to come down to about 180 (the rest is the
build, the unit tests and integ1's own configuration), and its longest runs, dacstep and tone at ff_cold (20 and 15
minutes) and the faults after the spec (4 minutes), set its 58.5 minutes. The twenty trim samples (68 core-minutes)
and the six drift runs (31) are what the mismatch and drift rows ask for. The levers left are the DAC's steps and
range ends read inside the trim and drift runs instead of `dacstep` (42 core-minutes), the 2 MHz tone inside the tone
run instead of `response` (30), and the drift samples at one corner with the other two taken from their sensitivity.
Each changes what a row reads and needs its own check that the figure moves by less than a tenth of its margin;
together they reach about 250 core-minutes, still over the budget, so ci_time stays open in signoff/pending with
its best figure.
