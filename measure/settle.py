"""Settling of a switched-capacitor integrator's step, against a final value held for a long phase."""

import math

import numpy as np

from . import MeasureError


def settle_time(t, v, start, end, final, expected, tol=1e-3, step_tol=0.01, before=None):
    """Time from start until v stays within tol x |step| of final, looking only inside [start, end].

    final is the value that the same step reaches when its transfer phase is held long. The step is final minus
    v at `before` (default: at start); a switch starts to conduct before its gate reaches the half-swing that marks
    start, so the held value before the phase is the right initial one. It must lie within step_tol of expected
    (the capacitor-ratio prediction, with its sign); otherwise, as for a flat trace or a stuck amplifier, there is no
    settling time and this raises. If v is still outside the band at end, it has not settled in the window, and this
    raises too, as does a value that is not finite.
    """
    t, v = np.asarray(t, float), np.asarray(v, float)
    before = start if before is None else before
    if not (math.isfinite(final) and math.isfinite(expected) and np.all(np.isfinite(v)) and np.all(np.isfinite(t))):
        raise MeasureError("the trace, its final value and the expected step must all be finite")
    if not (t[0] <= before <= start < end <= t[-1]):
        raise MeasureError(f"the window {start:.4g} .. {end:.4g} s (from {before:.4g} s) is not inside the trace")
    if expected == 0:
        raise MeasureError("the expected step must not be zero")
    initial = float(np.interp(before, t, v))
    step = final - initial
    if abs(step - expected) > step_tol * abs(expected):
        raise MeasureError(f"the step is {step:.4g} V where the capacitor ratios give {expected:.4g} V")
    inside = (t >= start) & (t <= end)
    tw = np.concatenate([[start], t[inside], [end]])
    vw = np.concatenate([[np.interp(start, t, v)], v[inside], [np.interp(end, t, v)]])
    band = tol * abs(step)
    out = np.nonzero(np.abs(vw - final) > band)[0]
    if out.size == 0:
        return 0.0
    last = out[-1]
    if last == tw.size - 1:
        raise MeasureError(f"still {abs(vw[-1] - final):.3g} V from the final value at the window's end (band {band:.3g} V)")
    # instant of entering the band for good
    a, b = abs(vw[last] - final), abs(vw[last + 1] - final)
    frac = 0.0 if a == b else (a - band) / (a - b)
    return float(tw[last] + frac * (tw[last + 1] - tw[last]) - start)


def running_mean(t, v, span):
    """v averaged over the `span` seconds before each instant (over what there is of it near the start)."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    area = np.concatenate([[0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))])
    early = np.interp(t - span, t, area)
    width = np.minimum(t - t[0], span)
    return np.where(width > 0, (area - early) / np.where(width > 0, width, 1.0), v)


def start_time(t, branches, t0, average=0.0):
    """Time from t0 until every branch is past its threshold for good: the last instant at which any branch is
    below its threshold, interpolated.

    branches is {name: (trace, threshold)}, each trace a current (or level) that rises as its branch starts. Each is
    first averaged over the `average` seconds before each instant (one clock period, so that switching spikes do
    not count). A branch below its threshold at the end of the run has started and fallen back, or never started,
    and has no start time: this raises.
    """
    t = np.asarray(t, float)
    if t.ndim != 1 or t.size < 2 or np.any(np.diff(t) < 0) or not np.all(np.isfinite(t)):
        raise MeasureError("the start-up trace needs two or more finite, rising instants")
    if not (t[0] <= t0 < t[-1]) or not (0.0 <= average < t[-1] - t0):
        raise MeasureError(f"the start at {t0:.4g} s and the averaging span {average:.4g} s do not fit the trace")
    if not branches:
        raise MeasureError("no branch to judge")
    latest = t0
    for name, (trace, threshold) in branches.items():
        v = np.asarray(trace, float)
        if v.shape != t.shape or not np.all(np.isfinite(v)) or not math.isfinite(threshold):
            raise MeasureError(f"branch {name}: its trace is not finite or not as long as the time")
        if average > 0:
            v = running_mean(t, v, average)
        inside = t >= t0
        tw, vw = t[inside], v[inside]
        if vw[-1] <= threshold:
            raise MeasureError(f"branch {name} is at {vw[-1]:.4g} at the end of the run, not past {threshold:.4g}: "
                               "it did not start, or started and fell back")
        below = np.nonzero(vw <= threshold)[0]
        if below.size:
            i = below[-1]
            frac = (threshold - vw[i]) / (vw[i + 1] - vw[i])
            latest = max(latest, float(tw[i] + frac * (tw[i + 1] - tw[i])))
    return latest - t0
