"""Figures of the start-up benches, the bias branches' start and the settling of the common modes and references.

    python3 benches/post_startup.py supply    start_us from the end of the 1 us supply ramp
    python3 benches/post_startup.py enable    start_us from en's rise at 2 us, and ioff_ua
"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

import numpy as np                                     # noqa: E402

from measure import MeasureError                       # noqa: E402
from measure.settle import running_mean, start_time    # noqa: E402
from measure.traces import read_wrdata                 # noqa: E402

PERIOD = 100e-9
END_SPAN = 0.5e-6                 # the end values are means over the last 0.5 us
START = {"supply": 1e-6, "enable": 2e-6}
# branch: (column, sign that makes it positive, threshold)
# Each threshold is half the branch's least steady value over the corners, which is at ss_cold for every branch
# (1.20 mA, 7.7, 7.4 and 8.7 uA). A branch is judged on its mean over one clock period.
BRANCHES = {
    "isupply": ("i(vdd)", -1.0, 0.6e-3),
    "ipbp": ("i(vpbp)", 1.0, 3.8e-6),
    "ipbn": ("i(vpbn)", 1.0, 3.7e-6),
    "ipref": ("i(vpref)", 1.0, 4.3e-6),
}
OUTPUTS = [("v(xdut.v1p)", "v(xdut.v1n)"), ("v(xdut.v2p)", "v(xdut.v2n)"), ("v(outp)", "v(outn)")]
CM_BAND = 50e-3
REFERENCES = ["v(xdut.vcmi)", "v(xdut.vtrimp)", "v(xdut.vtrimn)"]
REF_BAND = 2e-3


def end_mean(t, v):
    """The time average of v over the last END_SPAN of the run (the solver's points are not evenly spaced)."""
    end = t >= t[-1] - END_SPAN
    return float(np.trapezoid(v[end], t[end]) / (t[end][-1] - t[end][0]))


def settled_after(t, v, band, t0):
    """Time from t0 until v, averaged over each clock period, stays within band of its mean over the last END_SPAN;
    0 if it always was. The trim references carry the DAC's switching spikes, which the average removes."""
    final = end_mean(t, v)
    v = running_mean(t, v, PERIOD)
    outside = np.nonzero((np.abs(v - final) > band) & (t >= t0))[0]
    if outside.size and t[outside[-1]] > t[-1] - END_SPAN:
        raise MeasureError(f"still {abs(v[outside[-1]] - final):.3g} V from its final value near the end of the run")
    return float(t[outside[-1]] - t0) if outside.size else 0.0


def figures(mode, path):
    names = [column for column, _, _ in BRANCHES.values()] + [n for pair in OUTPUTS for n in pair] + REFERENCES
    data = read_wrdata(path, names + ["v(vcm)"])
    t, t0 = data["scale"], START[mode]
    if t[-1] < t0 + 2 * END_SPAN:
        raise MeasureError(f"the run ends at {t[-1]:.3g} s, too soon after the start at {t0:.3g} s")
    branches = {name: (sign * data[column], threshold) for name, (column, sign, threshold) in BRANCHES.items()}
    found = {"start_us": 1e6 * start_time(t, branches, t0, average=PERIOD)}
    for name, (trace, _) in branches.items():
        found[f"{name}_end_ua"] = 1e6 * end_mean(t, trace)
    vcm = data["v(vcm)"]
    cm = {f"cm{k + 1}": (-np.abs(0.5 * (data[p] + data[n]) - vcm), -CM_BAND) for k, (p, n) in enumerate(OUTPUTS)}
    found["cm_settle_us"] = 1e6 * start_time(t, cm, t0)
    found["refs_settle_us"] = 1e6 * max(settled_after(t, data[name], REF_BAND, t0) for name in REFERENCES)
    if mode == "enable":
        off = (t >= t0 - 0.5e-6) & (t < t0)
        found["ioff_ua"] = -1e6 * float(np.trapezoid(data["i(vdd)"][off], t[off]) / (t[off][-1] - t[off][0]))
    return found


def main(argv):
    if len(argv) != 2 or argv[1] not in START:
        print(__doc__, file=sys.stderr)
        return 2
    for name, value in figures(argv[1], os.path.join(os.environ.get("SIGNOFF_DIR", "."), "startup.dat")).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
