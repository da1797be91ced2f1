"""Figures of the stability bench (benches/stability.sp), printed as 'name = number'."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

import numpy as np                                                         # noqa: E402

from benches.post_loop import return_ratio                                  # noqa: E402
from measure import MeasureError                                            # noqa: E402
from measure.loop import phase_margin, unity_frequency                     # noqa: E402
from measure.stability import (greatest, kick_overshoot, least, operating_point_error,   # noqa: E402
                               recovery_periods, step_overshoot)
from measure.traces import crossings, read_printed, read_wrdata, sample_at  # noqa: E402

PERIOD = 100e-9
OP_TOLERANCE = 10e-3
BEFORE_EDGE = 0.3e-9         # operating points are read this long before the early phase falls, as in the loop bench
SETTLED = 2e-9               # common-mode and reference samples are read this long before, clear of the kicks
OP_FROM = 1.45e-6            # the operating points are compared with the first phase ends after this
RECOVERY_BANDS = {"": 0.05, "10": 0.10}   # CM recovery within 5 % and within 10 % of the largest error
KICK_FLOOR = 0.5e-3          # a kick or step smaller than this did not arrive

NODES = [f"v({name})" for k in "123" for name in (f"v{k}p", f"v{k}n", f"s{k}p", f"s{k}n", f"xi{k}.cmc")]
PHASES = ["v(ph1e)", "v(ph2e)"]

# what each kick source disturbs in each frozen phase, as (figure, trace, kind)
KICKS = {
    "v(q13p_s)": [("step1", "dm1", "step"), ("step3", "dm3", "step")],
    "v(q2p_s)": [("step2", "dm2", "step")],
    "v(ko_s)": [("cm1", "cm1", "kick"), ("cm2", "cm2", "kick"), ("cm3", "cm3", "kick")],
    "v(kcmi_s)": [("kick_vcmi", "v(vcmi)", "kick")],
    "v(ktrn_s)": [("kick_vtrimn", "v(vtrimn)", "kick")],
    "v(ktrp_s)": [("kick_vtrimp", "v(vtrimp)", "kick")],
    "v(kgc_s)": [("kick_gc", "v(xbias.gc)", "kick")],
    "v(kgt_s)": [("kick_gt", "v(xbias.gt)", "kick")],
    "v(kgn_s)": [("kick_core", "v(xbias.gn)", "kick")],
}
BIAS = ("kick_vcmi", "kick_vtrimn", "kick_vtrimp", "kick_gc", "kick_gt", "kick_core")


def trace(data, name):
    """A node's trace, or an integrator's differential (dmK) or common-mode (cmK) output."""
    if name[:2] in ("dm", "cm"):
        p, n = data[f"v(v{name[2]}p)"], data[f"v(v{name[2]}n)"]
        return p - n if name[:2] == "dm" else 0.5 * (p + n)
    return data[name]


def phase_ends(data, phase, after, before=BEFORE_EDGE):
    """Times `before` each fall of the phase's early clock after `after`."""
    early = data[f"v({phase}e)"]
    falls = crossings(data["scale"], early, 0.5 * early.max(), rising=False)
    return falls[falls > after] - before


def edge(data, source):
    """The one time at which a kick source steps (half its swing)."""
    v = data[source]
    swing = v[-1] - v[0]
    if abs(swing) < 1e-3:
        raise MeasureError(f"{source} never stepped")
    found = crossings(data["scale"], v, v[0] + 0.5 * swing, rising=swing > 0)
    if found.size != 1:
        raise MeasureError(f"{source} stepped {found.size} times")
    return float(found[0])


def operating_point(folder, tran):
    """Largest gap (V) between each frozen phase's operating point and the clocked run's end of that phase."""
    errors = []
    for phase in ("ph1", "ph2"):
        op = read_printed(os.path.join(folder, f"stab_op_{phase}.txt"), NODES + PHASES)
        if op[f"v({phase}e)"] < 0.5 * tran[f"v({phase}e)"].max():
            raise MeasureError(f"{phase}e is low in the frozen operating point: the switches are not in {phase}")
        ends = phase_ends(tran, phase, OP_FROM)
        if ends.size == 0:
            raise MeasureError(f"{phase}e did not run in the clocked transient")
        clocked = {node: float(sample_at(tran["scale"], tran[node], ends[0])[0]) for node in NODES}
        errors.append(operating_point_error(op, clocked, NODES))
    return max(errors)


def margins(folder):
    found = {}
    for which in "23":
        for phase in ("ph1", "ph2"):
            f, t = return_ratio(folder, phase, which)
            found[f"pm{which}_{phase}_deg"] = phase_margin(f, t)
            found[f"ugf{which}_{phase}_mhz"] = unity_frequency(f, t) / 1e6
    found["pm23_deg"] = least({k: v for k, v in found.items() if k.startswith("pm")})[1]
    return found


def kicks(folder, phase):
    data = read_wrdata(os.path.join(folder, f"kick_{phase}.dat"), ["v(v1p)", "v(v1n)", "v(v2p)", "v(v2n)", "v(v3p)",
                       "v(v3n)", "v(vcmi)", "v(vtrimn)", "v(vtrimp)", "v(xbias.gc)", "v(xbias.gt)", "v(xbias.gn)"]
                       + list(KICKS))
    starts = {source: edge(data, source) for source in KICKS}
    order = sorted(starts.values())
    found = {}
    for source, start in starts.items():
        later = [s for s in order if s > start]
        end = (later[0] if later else data["scale"][-1]) - 1e-9
        for figure, name, kind in KICKS[source]:
            measure = step_overshoot if kind == "step" else kick_overshoot
            found[f"{figure}_{phase}_pct"] = measure(data["scale"], trace(data, name), start - 0.1e-9, end,
                                                     floor=KICK_FLOOR)
    return found


def cm_recovery(tran):
    """Periods for each output common mode to come back within 5 % and 10 % after the step on the CMFB nodes."""
    start = edge(tran, "v(kc_s)")
    found = {}
    for k in "123":
        cm = trace(tran, f"cm{k}")
        times, errors = [], []
        for phase in ("ph1", "ph2"):
            ends = phase_ends(tran, phase, start - PERIOD, SETTLED)
            before, after = ends[ends < start], ends[ends > start]
            if before.size == 0 or after.size < 3:
                raise MeasureError(f"too few ends of {phase} around the common-mode step")
            values = sample_at(tran["scale"], cm, np.concatenate([before[-1:], after]))
            times.extend(after)
            errors.extend(values[1:] - values[0])
        order = np.argsort(times)
        for name, band in RECOVERY_BANDS.items():
            found[f"cm{k}_recover{name}_periods"] = recovery_periods(np.asarray(times)[order],
                                                                     np.asarray(errors)[order], PERIOD, band,
                                                                     floor=KICK_FLOOR)
    for name in RECOVERY_BANDS:
        found[f"cm_recover{name}_periods"] = greatest({key: value for key, value in found.items()
                                                       if key.endswith(f"_recover{name}_periods")})[1]
    return found


def references(tran):
    """Largest end-of-phase errors of vcmi against 5/9 vcm and of vtrimp - vtrimn against vcm/2 (mV)."""
    ends = np.concatenate([phase_ends(tran, phase, OP_FROM - 5 * PERIOD, SETTLED) for phase in ("ph1", "ph2")])
    ends = ends[ends < OP_FROM + PERIOD]
    if ends.size < 4:
        raise MeasureError("too few phase ends for the references")
    t = tran["scale"]
    vcm = sample_at(t, tran["v(vcm)"], ends)
    vcmi = sample_at(t, tran["v(vcmi)"], ends) - vcm * 5 / 9
    vr = sample_at(t, tran["v(vtrimp)"], ends) - sample_at(t, tran["v(vtrimn)"], ends) - vcm / 2
    return {"vcmi_err_mv": 1e3 * float(np.max(np.abs(vcmi))), "vr_err_mv": 1e3 * float(np.max(np.abs(vr)))}


def figures(folder):
    tran = read_wrdata(os.path.join(folder, "stab_tran.dat"), NODES + PHASES + ["v(vcmi)", "v(vcm)", "v(vtrimp)",
                       "v(vtrimn)", "v(kc_s)"])
    found = {"op_err_mv": 1e3 * operating_point(folder, tran)}
    if found["op_err_mv"] > 1e3 * OP_TOLERANCE:
        raise MeasureError(f"the frozen operating point is {found['op_err_mv']:.1f} mV from the clocked one")
    found.update(margins(folder))
    for phase in ("ph1", "ph2"):
        found.update(kicks(folder, phase))
    steps = {k: v for k, v in found.items() if k.startswith("step")}
    found["step_os_ph1_pct"] = greatest({k: v for k, v in steps.items() if "_ph1_" in k})[1]
    found["step_os_pct"] = greatest(steps)[1]
    found["cm_kick_pct"] = greatest({k: v for k, v in found.items() if k[:2] == "cm" and k.endswith("_pct")})[1]
    found["bias_os_pct"] = greatest({k: v for k, v in found.items() if k.startswith(BIAS)})[1]
    found.update(cm_recovery(tran))
    found.update(references(tran))
    return found


def main():
    for name, value in figures(os.environ.get("SIGNOFF_DIR", ".")).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
