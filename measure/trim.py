"""Figures of the offset trim: output levels in windows, the comparator's thresholds and noise, the model search."""

import math
import os
import re
import subprocess

import numpy as np

from measure import MeasureError
from measure.traces import crossings, sample_at


def window_levels(instants, samples, windows):
    """{name: mean of the samples (mV) whose instants lie inside the window} for each window (start, stop) in s.

    A window with fewer than 4 samples gives no level.
    """
    instants, samples = np.asarray(instants, dtype=float), np.asarray(samples, dtype=float)
    if instants.size != samples.size or not np.all(np.isfinite(samples)):
        raise MeasureError("the samples and their instants do not match, or a sample is not finite")
    found = {}
    for name, (start, stop) in windows.items():
        inside = (instants >= start) & (instants <= stop)
        if np.count_nonzero(inside) < 4:
            raise MeasureError(f"window {name} holds {np.count_nonzero(inside)} samples, 4 or more needed")
        found[name] = 1e3 * float(np.mean(samples[inside]))
    return found


def decisions(t, out, strobe, vin, settle=1e-9):
    """(time of each strobe's rise, the input then, the decision held after it) for every whole strobe.

    The decision is out read `settle` after the strobe falls, high above half the strobe's swing.
    """
    swing = float(np.max(strobe) - np.min(strobe))
    if not swing > 0.5:
        raise MeasureError(f"the strobe swings {swing:.3g} V: the comparator was never clocked")
    level = float(np.min(strobe)) + 0.5 * swing
    rises = crossings(t, strobe, level, rising=True)
    falls = crossings(t, strobe, level, rising=False)
    pairs = [(rise, falls[falls > rise][0]) for rise in rises if np.any(falls > rise)]
    pairs = [(rise, fall) for rise, fall in pairs if fall + settle <= t[-1]]
    if len(pairs) < 2:
        raise MeasureError(f"only {len(pairs)} whole strobes in the trace")
    rise_at = np.array([rise for rise, _ in pairs])
    read_at = np.array([fall + settle for _, fall in pairs])
    high = sample_at(t, out, read_at) > level
    return rise_at, sample_at(t, vin, rise_at), high


def threshold(vin, high, rising=True):
    """The input (same unit as vin) at which the decision changes, on an input ramp that rises one step a strobe.

    rising: the decision goes from low to high as the input rises (straight inputs); else from high to low
    (crossed inputs). The threshold is half a step below the first strobe that decided the new way. The ramp must
    start on the old decision and end on the new one.
    """
    vin, high = np.asarray(vin, dtype=float), np.asarray(high, dtype=bool)
    if vin.size < 4 or vin.size != high.size:
        raise MeasureError("a threshold needs four or more strobes, each with its input")
    steps = np.diff(vin)
    if not np.all(steps > 0):
        raise MeasureError("the input does not rise from strobe to strobe")
    new = high if rising else ~high
    if new[0] or not new[-1]:
        raise MeasureError("the ramp does not cross the threshold: it must start on one decision and end on the other")
    first = int(np.argmax(new))
    return float(vin[first] - 0.5 * np.median(steps))


def integrated_noise(freq, density, stop):
    """rms (same unit as density times sqrt(Hz)) of an input-referred noise density from its first frequency to stop."""
    freq, density = np.asarray(freq, dtype=float), np.asarray(density, dtype=float)
    if freq.size < 4 or freq.size != density.size or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise MeasureError("the noise spectrum is missing, short or not finite")
    if not np.all(np.diff(freq) > 0) or not freq[0] < stop <= freq[-1]:
        raise MeasureError(f"the noise spectrum must rise in frequency and cover {stop:.3g} Hz")
    inside = freq <= stop
    f = np.append(freq[inside], stop)
    d = np.append(density[inside], np.interp(stop, freq, density))
    return math.sqrt(float(np.trapezoid(d * d, f)))


def model_trim(program, v0_norm, v0_cal, lsb, vos0, vos1, noise, seed):
    """The code that rtl/trim_ctrl.sv latches against the model (tb/trim_model_tb.sv); all levels in mV."""
    if not os.path.exists(program):
        raise MeasureError(f"{program} is not built (make rtl)")
    args = [f"+v0_norm={v0_norm}", f"+v0_cal={v0_cal}", f"+lsb={lsb}", f"+vos0={vos0}", f"+vos1={vos1}",
            f"+noise={noise}", f"+seed={int(seed)}"]
    done = subprocess.run(["vvp", "-n", program, *args], capture_output=True, text=True)
    found = re.search(r"^trim_code = (\d+)", done.stdout, re.M)
    if done.returncode != 0 or not found or "ERROR" in done.stdout:
        raise MeasureError(f"the trim controller's run failed: {done.stdout.strip()[-200:]}")
    return int(found[1])


def carry_steps(charges, carries=(16, 32, 48)):
    """(end-point LSB, {carry: step k - 1 -> k in LSB}, the least of those steps in LSB) of a binary DAC.

    charges maps a code to its charge; codes 0 and 63 and each carry and the code below it are needed. The steps
    at the major carries are where the most units change side, so where mismatch and the references' draw move a
    step the most. A DAC whose end points do not rise gives no figure.
    """
    needed = [0, 63] + [code for carry in carries for code in (carry - 1, carry)]
    missing = [code for code in needed if code not in charges]
    if missing or not all(math.isfinite(charges[code]) for code in needed):
        raise MeasureError(f"the DAC's charge is missing or not finite at codes {missing or needed}")
    lsb = (charges[63] - charges[0]) / 63
    if not lsb > 0:
        raise MeasureError(f"the DAC's end points do not rise (LSB {lsb:.4g})")
    steps = {carry: (charges[carry] - charges[carry - 1]) / lsb for carry in carries}
    return float(lsb), steps, float(min(steps.values()))
