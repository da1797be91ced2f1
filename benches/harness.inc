* KORUND-LADDER top-level bench harness, included by the top-level benches (tone, response, trim, clk20): the
* macro and its surroundings (benches/harness_core.inc), with the ADC model clocked by smp.
.include harness_core.inc
xadc outp outn smp vcm adcbp adcbn vdda 0 harness_adc
