* top-level bench harness, with the ADC model clocked by smp
.include harness_core.inc
xadc outp outn smp vcm adcbp adcbn adcd2 vdda 0 harness_adc
