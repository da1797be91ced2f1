"""Fits that give the real-number model its parameters, and the figures that hold the model to the transistors."""

import math

import numpy as np

from . import MeasureError
from .spectrum import _bin, gain_db


def _finite(*arrays):
    for array in arrays:
        if not np.all(np.isfinite(np.asarray(array, dtype=float))):
            raise MeasureError("an input holds a value that is not finite")


def charge_fit(y, columns):
    """Least-squares coefficients c of y = sum(c_i x_i) + offset, as (list of c_i, offset).

    An integrator's charge equation over its transfers (each y the change of its output plus summing node, each x_i
    one branch's input less the summing node) gives its capacitor ratios this way. Fewer than four samples for each
    unknown, or inputs that do not tell the branches apart, give no fit.
    """
    y = np.asarray(y, dtype=float)
    columns = [np.asarray(x, dtype=float) for x in columns]
    if y.ndim != 1 or not columns or any(x.shape != y.shape for x in columns):
        raise MeasureError("the charge fit needs one sequence per branch, each as long as the output's")
    _finite(y, *columns)
    if y.size < 4 * (len(columns) + 1):
        raise MeasureError(f"{y.size} transfers are too few to fit {len(columns)} ratios")
    matrix = np.column_stack(columns + [np.ones_like(y)])
    scaled = matrix / np.maximum(np.abs(matrix).max(axis=0), 1e-30)
    if np.linalg.cond(scaled) > 1e4:
        raise MeasureError("the branches' inputs move together: the transfers can't tell their ratios apart")
    solution, *_ = np.linalg.lstsq(matrix, y, rcond=None)
    return [float(c) for c in solution[:-1]], float(solution[-1])


def gain_fit(output, summing, least_span=0.2):
    """(a0, k3) of an OTA from its held output v and its summing-node voltage s at the ends of its transfers,
    fitted as s = s0 + v / a0 (1 + k3 v^2): the DC gain and its compression (1/V^2) over the swing.

    The outputs must span least_span volts, and the gain must be positive (the summing node follows the output)."""
    v, s = np.asarray(output, dtype=float), np.asarray(summing, dtype=float)
    if v.ndim != 1 or v.shape != s.shape or v.size < 8:
        raise MeasureError("the gain fit needs eight or more output and summing-node pairs")
    _finite(v, s)
    if np.ptp(v) < least_span:
        raise MeasureError(f"the output spans {np.ptp(v):.3g} V, less than {least_span} V: no gain can be fitted")
    offset, slope, cubic = np.linalg.lstsq(np.column_stack([np.ones_like(v), v, v ** 3]), s, rcond=None)[0]
    if not slope > 0:
        raise MeasureError(f"the summing node moves {slope:.3g} V per volt of output: not an amplifier in feedback")
    return float(1.0 / slope), float(cubic / slope)


def hd3_db(a0, k3, amplitude):
    """Third harmonic over the fundamental (dB) of the summing-node voltage s = v / a0 (1 + k3 v^2) when the
    output v is a sine of the given peak amplitude: the OTA's own third-order distortion at that swing."""
    if not (a0 > 0 and amplitude > 0 and math.isfinite(k3)):
        raise MeasureError("hd3 needs a positive gain and amplitude and a finite k3")
    third = abs(k3) * amplitude ** 2 / 4
    first = abs(1 + 3 * k3 * amplitude ** 2 / 4)
    if third == 0:
        return -400.0
    return 20 * math.log10(third / first)


def tau_fit(t, v, start, end, high=0.2, low=0.002):
    """Settling time constant (s) of one transfer: the tail of v from start to end, where its distance to the value
    at end lies between high and low times the step, fitted as one exponential. A step too small to read, a tail
    with fewer than four points, or a distance that does not shrink give no time constant."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or not (t[0] <= start < end <= t[-1]):
        raise MeasureError("the transfer lies outside the trace")
    _finite(t, v)
    inside = (t >= start) & (t <= end)
    tw, vw = t[inside], v[inside]
    final = float(np.interp(end, t, v))
    initial = float(np.interp(start, t, v))
    step = final - initial
    if abs(step) < 1e-3:
        raise MeasureError(f"a step of {step * 1e3:.3g} mV is too small for a time constant")
    distance = np.abs(vw - final) / abs(step)
    # from the last time it was above `high` on: the slewing and the first overshoot are not the linear tail
    above = np.nonzero(distance > high)[0]
    first = above[-1] + 1 if above.size else 0
    keep = np.arange(distance.size) >= first
    keep &= distance > low
    if np.count_nonzero(keep) < 4:
        raise MeasureError("fewer than four points in the settling tail")
    slope, _ = np.polyfit(tw[keep], np.log(distance[keep]), 1)
    if not slope < 0:
        raise MeasureError("the distance to the final value does not shrink: no settling")
    tau = -1.0 / slope
    # the value at end is a final value only if the tail was inside `low` well before it
    if tw[keep][-1] > end - 2 * tau:
        raise MeasureError("the transfer has not settled before the window's end: its last value is not final")
    return float(tau)


def worst(values, name="value"):
    """The largest of a set of fitted values (each must be finite and positive)."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError(f"no {name} to take the worst of, or one not positive")
    return float(values.max())


def gain_error_db(model, transistor, fs, f, amplitude):
    """Model gain minus transistor gain (dB) at f, each from its own coherent record of the same input."""
    return gain_db(model, fs, f, amplitude) - gain_db(transistor, fs, f, amplitude)


def sndr_db(x, fs, f, band=None):
    """SNDR (dB) of a coherent record: the tone at f over all else from the first bin to band (default: half the
    sampling rate). The record must hold the tone above everything else."""
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size < 16:
        raise MeasureError("an SNDR needs a record of 16 or more samples")
    _finite(x)
    n = x.size
    k = _bin(n, fs, f)
    top = n // 2 if band is None else int(math.floor(band * n / fs))
    if not k <= top <= n // 2:
        raise MeasureError(f"the band ends at {top} bins, below the tone's {k} or above half the rate")
    power = np.abs(np.fft.rfft(x - x.mean()) / n) ** 2
    power[1:] *= 2
    if n % 2 == 0:
        power[-1] /= 2
    signal = power[k]
    rest = power[1:top + 1].sum() - signal
    if not signal > 0 or signal <= power[1:top + 1][np.arange(1, top + 1) != k].max():
        raise MeasureError(f"the tone at {f:g} Hz is not the strongest component of the record")
    if rest <= 0:
        return 400.0
    return 10 * math.log10(signal / rest)
