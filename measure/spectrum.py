"""Coherent spectra of records sampled once a clock period: gain at a tone, and harmonic distortion."""

import math

import numpy as np

from . import MeasureError


def _bin(n, fs, f):
    """The FFT bin of frequency f in a record of n samples at fs, which must be a whole number of periods."""
    cycles = f * n / fs
    k = round(cycles)
    if k < 1 or abs(cycles - k) > 1e-6 * max(1.0, cycles):
        raise MeasureError(f"{f:g} Hz makes {cycles:.6g} periods in {n} samples at {fs:g} Hz: the record is not coherent")
    return k


def tone(x, fs, f):
    """Complex amplitude (peak, with phase) of the tone at f in the coherent record x."""
    x = np.asarray(x, float)
    if x.ndim != 1 or x.size < 8 or not np.all(np.isfinite(x)):
        raise MeasureError("a record needs 8 or more finite samples")
    n = x.size
    k = _bin(n, fs, f)
    if 2 * k >= n:
        raise MeasureError(f"{f:g} Hz is at or above half the sampling rate")
    return 2.0 * np.fft.rfft(x)[k] / n


def gain_db(x, fs, f, amplitude):
    """Gain in dB at f: the tone's peak amplitude in x over the input's peak amplitude."""
    if not amplitude > 0:
        raise MeasureError("the input amplitude must be positive")
    a = abs(tone(x, fs, f))
    if not a > 0:
        raise MeasureError(f"no tone at {f:g} Hz in the record")
    return 20.0 * math.log10(a / amplitude)


def thd_db(x, fs, f, harmonics=(2, 3, 4, 5)):
    """THD in dB: the power of the harmonics (folded into the first Nyquist zone) over the fundamental's.

    A record whose fundamental is lost in its own residue (a flat or stuck output), or is not the strongest component
    of the record, has no THD and raises.
    """
    x = np.asarray(x, float)
    if x.ndim != 1 or x.size < 8 or not np.all(np.isfinite(x)):
        raise MeasureError("a record needs 8 or more finite samples")
    spectrum = np.fft.rfft(x - np.mean(x)) / x.size
    n = x.size
    k = _bin(n, fs, f)
    power_bins = np.abs(spectrum) ** 2
    fundamental = power_bins[k]
    rest = np.sum(power_bins) - fundamental
    others = np.delete(power_bins[1:], k - 1)
    if not fundamental > 1e-6 * rest or fundamental == 0.0:
        raise MeasureError(f"the tone at {f:g} Hz is not above the rest of the record")
    if others.size and not fundamental > others.max():
        raise MeasureError(f"the tone at {f:g} Hz is below another component of the record: no THD of that tone")
    power = 0.0
    for h in harmonics:
        kh = (h * k) % n
        kh = min(kh, n - kh)
        if kh in (0, k):
            raise MeasureError(f"harmonic {h} folds onto DC or the fundamental: choose another record length")
        power += abs(spectrum[kh]) ** 2
    if power == 0.0:
        return -400.0
    return 10.0 * math.log10(power / fundamental)
