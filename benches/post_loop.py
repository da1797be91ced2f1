"""Figures of the loop bench, each frozen phase's operating point against the clocked run, and its margins."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

import numpy as np                                                        # noqa: E402

from measure import MeasureError                                           # noqa: E402
from measure.loop import middlebrook, phase_margin, unity_frequency       # noqa: E402
from measure.traces import crossings, read_printed, read_wrdata, read_wrdata_ac, sample_at   # noqa: E402

NODES = ["v(v1p)", "v(v1n)", "v(s1p)", "v(s1n)", "v(xi1.cmc)"]
OP_TOLERANCE = 10e-3     # a frozen operating point further than this from the clocked one gives no margin
BEFORE_EDGE = 0.3e-9     # read the transient this long before the early phase falls


def op_error(folder, phase, tran):
    """Largest difference (V) between the frozen operating point and the transient's end of that phase."""
    op = read_printed(os.path.join(folder, f"loop_op_{phase}.txt"), NODES + ["v(ph1e)", "v(ph2e)"])
    t = tran["scale"]
    early = tran[f"v({phase}e)"]
    level = 0.5 * early.max()
    if op[f"v({phase}e)"] < level:
        raise MeasureError(f"{phase}e is low in the frozen operating point: the switches are not in {phase}")
    falls = crossings(t, early, level, rising=False)
    falls = falls[falls > 1.5e-6]
    if falls.size < 2:
        raise MeasureError(f"{phase}e did not run in the clocked transient")
    at = falls[-1] - BEFORE_EDGE
    return max(abs(float(sample_at(t, tran[node], at)[0]) - op[node]) for node in NODES)


def return_ratio(folder, phase, which=""):
    """T of integ1's loop (which = "") or integ2's (which = "2") in a frozen phase."""
    n = which or "1"
    sp, sn, gp, gn = f"v(s{n}p)", f"v(s{n}n)", f"v(g{n}p)", f"v(g{n}n)"
    ip, im = f"i(vz{which}p)", f"i(vz{which}n)"
    v = read_wrdata_ac(os.path.join(folder, f"loop{which}_v_{phase}.dat"), [sp, sn, gp, gn])
    i = read_wrdata_ac(os.path.join(folder, f"loop{which}_i_{phase}.dat"), [ip, im])
    if v["scale"].size != i["scale"].size or np.any(v["scale"] != i["scale"]):
        raise MeasureError("the two injections were swept over other frequencies")
    tv = -(v[sp] - v[sn]) / (v[gp] - v[gn])
    iy = -(i[ip] - i[im])                   # from the summing nodes into the gates, through the probe
    ix = 1.0 - iy                           # the rest of the injected differential current
    return v["scale"], middlebrook(tv, ix / iy)


def figures(folder):
    tran = read_wrdata(os.path.join(folder, "loop_tran.dat"), NODES + ["v(ph1e)", "v(ph2e)"])
    found, errors = {}, []
    for phase in ("ph1", "ph2"):
        error = op_error(folder, phase, tran)
        errors.append(error)
        if error > OP_TOLERANCE:
            raise MeasureError(f"the frozen {phase} operating point is {1e3 * error:.1f} mV from the clocked one")
        f, t = return_ratio(folder, phase)
        found[f"pm_{phase}_deg"] = phase_margin(f, t)
        found[f"ugf_{phase}_mhz"] = unity_frequency(f, t) / 1e6
        found[f"loop_dc_{phase}_db"] = 20 * np.log10(abs(t[0]))
        f2, t2 = return_ratio(folder, phase, "2")
        found[f"pm2_{phase}_deg"] = phase_margin(f2, t2)
    found["pm_deg"] = min(found["pm_ph1_deg"], found["pm_ph2_deg"])
    found["op_err_mv"] = 1e3 * max(errors)
    return found


def main():
    for name, value in figures(os.environ.get("SIGNOFF_DIR", ".")).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
