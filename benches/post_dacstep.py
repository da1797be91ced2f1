"""Figures of the dacstep bench, each code's mean ADC sample over the last 0.8 us that it holds, in mV."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure.traces import ADC_NODES, adc_samples, read_wrdata   # noqa: E402
from measure.trim import window_levels                           # noqa: E402

# the last 0.8 us of each code of benches/dacstep.sp, 4.5 us after its step (31 after the start-up)
WINDOWS = {"31": (4.7e-6, 5.5e-6), "32": (10.0e-6, 10.8e-6), "33": (15.3e-6, 16.1e-6), "0": (20.6e-6, 21.4e-6),
           "63": (25.9e-6, 26.7e-6)}


def figures(path):
    v = window_levels(*adc_samples(read_wrdata(path, ADC_NODES + ["v(smp)"])), WINDOWS)
    return {"dac_step_lo_mv": v["31"] - v["32"], "dac_step_hi_mv": v["32"] - v["33"], "dac_range_lo_mv": v["0"] - v["32"],
            "dac_range_hi_mv": v["32"] - v["63"], "offset_mv": v["32"]}


def main():
    for name, value in figures(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "adc.dat")).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
