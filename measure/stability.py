"""Stability figures of the feedback loops: the least margin, a step's overshoot, a kick's ringing, CM recovery."""

import math

import numpy as np

from . import MeasureError
from .traces import sample_at


def least(figures):
    """(name, value) of the least of {name: value}; every value must be a finite number."""
    return _pick(figures, min)


def greatest(figures):
    """(name, value) of the greatest of {name: value}; every value must be a finite number."""
    return _pick(figures, max)


def _pick(figures, choose):
    if not figures:
        raise MeasureError("no figure to choose from")
    for name, value in figures.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{name} is {value!r}, not a finite number")
    name = choose(figures, key=figures.get)
    return name, float(figures[name])


def _window(t, v, start, end, least_points=10):
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("the trace needs finite times and values of one length")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("the trace's times do not rise")
    if not (t[0] <= start < end <= t[-1]):
        raise MeasureError(f"the window {start:.4g} s .. {end:.4g} s lies outside the trace "
                           f"({t[0]:.4g} s .. {t[-1]:.4g} s)")
    inside = (t > start) & (t <= end)
    if np.count_nonzero(inside) < least_points:
        raise MeasureError(f"only {np.count_nonzero(inside)} points between {start:.4g} s and {end:.4g} s")
    initial = float(sample_at(t, v, start)[0])
    return t[inside], v[inside], initial


def step_overshoot(t, v, start, end, floor=1e-4, tail=0.2):
    """Overshoot in percent of a step that starts at `start` and has settled by `end`.

    The initial value is v at `start`, the final value the mean over the last `tail` of the window. The overshoot
    is the largest excursion beyond the final value, in the step's direction; a response that only creeps up or
    first moves the wrong way (feedthrough) has none. A step smaller than `floor` (V), or a window whose last
    part still moves by more than 2 % of the step, gives no figure.
    """
    times, values, initial = _window(t, v, start, end)
    last = times >= end - tail * (end - start)
    if np.count_nonzero(last) < 3:
        raise MeasureError("too few points in the window's tail for a final value")
    final = float(values[last].mean())
    step = final - initial
    if abs(step) < floor:
        raise MeasureError(f"the step is {step:.3g} V, under {floor:.3g} V: no step arrived")
    if np.ptp(values[last]) > 0.02 * abs(step):
        raise MeasureError("the step has not settled by the end of its window")
    excess = float(np.max((values - final) * np.sign(step)))
    return 100.0 * excess / abs(step) if excess > 0.0 else 0.0


def kick_overshoot(t, v, start, end, floor=1e-4):
    """Ringing of a node that a charge kick at `start` moves and its loop brings back, in percent.

    The response is v less its value at `start`. Its largest excursion is the kick; the figure is the largest
    excursion of the other sign after it, relative to the kick (for a loop with two dominant poles, the same
    ratio as a step's overshoot). A kick under `floor` (V), or one still more than 10 % away at `end`, gives no
    figure.
    """
    times, values, initial = _window(t, v, start, end)
    response = values - initial
    peak_at = int(np.argmax(np.abs(response)))
    peak = float(response[peak_at])
    if abs(peak) < floor:
        raise MeasureError(f"the kick moved the node by {peak:.3g} V, under {floor:.3g} V: no kick arrived")
    if abs(response[-1]) > 0.1 * abs(peak):
        raise MeasureError(f"the node is still {100 * abs(response[-1] / peak):.0f} % of its kick away "
                           "at the window's end")
    opposite = float(np.max(-np.sign(peak) * response[peak_at:]))
    return 100.0 * opposite / abs(peak) if opposite > 0.0 else 0.0


def recovery_periods(times, errors, period, fraction=0.05, floor=1e-4):
    """Clock periods from the first sample after a step until its error stays within `fraction` of the largest.

    times, errors: samples after the step, in time order (the error against the value before the step, read at
    the same point of the clock period). The crossing of the band is interpolated on a log scale between the last
    sample outside it and the next, which must exist: a record that ends outside the band gives no figure.
    """
    times, errors = np.asarray(times, float), np.abs(np.asarray(errors, float))
    if times.ndim != 1 or times.shape != errors.shape or times.size < 3:
        raise MeasureError("recovery needs three or more samples with one error each")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))) or np.any(np.diff(times) <= 0):
        raise MeasureError("the samples need finite errors at rising times")
    if not (0.0 < fraction < 1.0) or not (period > 0.0):
        raise MeasureError("the band must be a fraction between 0 and 1 and the period positive")
    largest = float(errors.max())
    if largest < floor:
        raise MeasureError(f"the largest error is {largest:.3g} V, under {floor:.3g} V: no step arrived")
    band = fraction * largest
    outside = np.nonzero(errors > band)[0]
    last = int(outside[-1])
    if last == errors.size - 1:
        raise MeasureError(f"the error is still {100 * errors[-1] / largest:.0f} % of its largest at the last sample")
    before, after = errors[last], errors[last + 1]
    if after > 0.0:
        share = math.log(before / band) / math.log(before / after)
    else:
        share = (before - band) / before
    crossing = times[last] + share * (times[last + 1] - times[last])
    return (crossing - times[0]) / period


def operating_point_error(op, values, nodes):
    """Largest |op[node] - values[node]| (V) over nodes; every node must be in both."""
    missing = [node for node in nodes if node not in op or node not in values]
    if not nodes or missing:
        raise MeasureError(f"no value of {', '.join(missing) or 'any node'} in both operating points")
    differences = [abs(float(op[node]) - float(values[node])) for node in nodes]
    if not all(math.isfinite(difference) for difference in differences):
        raise MeasureError("an operating-point value is not finite")
    return max(differences)
