"""Figures of the integ bench, the settling of V1's step and the step against its capacitor ratio."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure import MeasureError                        # noqa: E402
from measure.settle import settle_time                   # noqa: E402
from measure.traces import crossings, read_wrdata, sample_at   # noqa: E402
from model.ladder import mapping                          # noqa: E402

STEP_PERIOD = (3.0e-6, 3.1e-6)      # the period whose ph2 carries the step under test
FINAL_AT = 7.59e-6                  # end of period 65's transfer phase, held 1 us longer
INPUT_STEP = 1.0                    # V, differential
BEFORE_EDGE = 1e-9                  # V1 is read this long before ph1e falls ahead of the step
STEP_TOLERANCE = 0.01               # a step further than this from the capacitor ratio has no settling time


def figures(path):
    data = read_wrdata(path, ["v(v1p)", "v(v1n)", "v(ph1e)", "v(ph2)", "v(ph2e)"])
    t = data["scale"]
    v1 = data["v(v1p)"] - data["v(v1n)"]
    level = 0.5 * max(data["v(ph2)"].max(), 1e-3)
    rises = [crossings(t, data[name], level, True) for name in ("v(ph2)", "v(ph2e)")]
    rises = [edges[(edges > STEP_PERIOD[0]) & (edges < STEP_PERIOD[1])] for edges in rises]
    falls = crossings(t, data["v(ph2e)"], level, False)
    if any(edges.size != 1 for edges in rises):
        raise MeasureError("no single rise of ph2 and ph2e in the step's period: the clock generator did not run")
    start = max(edges[0] for edges in rises)
    falls = falls[falls > start]
    if falls.size == 0:
        raise MeasureError("ph2e never fell after the step's transfer began")
    end = falls[0]
    a = mapping(10e6, 500e3)["c4_c7"]
    expected = INPUT_STEP * a / (1.0 + a)            # C4 / (C7 + C5), with C5 = C4
    final = float(sample_at(t, v1, FINAL_AT)[0])
    # V1 is held from the end of its own transfer until ph2 rises, but integ2's C8 gates release their charge onto V1
    # when ph1 falls, and V1 is still recovering from that kick in the non-overlap gap. Before ph1e falls it is clean.
    held = crossings(t, data["v(ph1e)"], level, False)
    held = held[(held > STEP_PERIOD[0]) & (held < min(edges[0] for edges in rises))]
    if held.size != 1:
        raise MeasureError("no single fall of ph1e ahead of the step's transfer: the clock generator did not run")
    before = held[0] - BEFORE_EDGE
    initial = float(sample_at(t, v1, before)[0])
    settle = settle_time(t, v1, start, end, final, expected, step_tol=STEP_TOLERANCE, before=before)
    error = float(sample_at(t, v1, end)[0]) - final
    return {
        "settle_ns": 1e9 * settle,
        "window_ns": 1e9 * (end - start),
        "err_window_pct": 100.0 * abs(error) / abs(final - initial),
        "step_err_pct": 100.0 * ((final - initial) / expected - 1.0),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    for name, value in figures(os.path.join(folder, "integ.dat")).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
