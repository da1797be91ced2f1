"""Figures of the trim_transistor bench, the offset before and after the trim in mV, and the trimmed code."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

import numpy as np                                           # noqa: E402

from measure import MeasureError                              # noqa: E402
from measure.traces import ADC_NODES, adc_between, read_wrdata, sample_at     # noqa: E402

# ADC windows at the reset code before the trim, and with the fused code and cal low after it
BEFORE, AFTER = (5.5e-6, 6.5e-6), (51e-6, 52.5e-6)


def figures(path):
    names = ADC_NODES + ["v(smp)", "v(done)", "v(cal)"] + [f"v(k{bit})" for bit in range(6)]
    data = read_wrdata(path, names)
    t, smp = data["scale"], data["v(smp)"]
    high = smp.max()
    if high < 1.0:
        raise MeasureError("smp never rose: the clock generator did not run")
    level = 0.5 * high
    before = adc_between(data, *BEFORE)
    after = adc_between(data, *AFTER)
    if float(sample_at(t, data["v(done)"], AFTER[0])[0]) < level:
        raise MeasureError("the trim had not ended (done low) when the offset after trim was read")
    if float(sample_at(t, data["v(cal)"], AFTER[0])[0]) > level:
        raise MeasureError("cal was still high when the offset after trim was read")
    bits = [float(sample_at(t, data[f"v(k{bit})"], AFTER[0])[0]) > level for bit in range(6)]
    return {"offset_before_mv": 1e3 * float(np.mean(before)), "offset_after_mv": 1e3 * float(np.mean(after)),
            "code": sum(int(bit) << index for index, bit in enumerate(bits))}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    for name, value in figures(os.path.join(folder, "adc.dat")).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
