"""Reading ngspice's wrdata files and picking values out of transient traces."""

import math

import numpy as np

from . import MeasureError


def read_wrdata(path, names):
    """{name: array} of the columns that ngspice's wrdata wrote with wr_vecnames and wr_singlescale set.

    The first column is the scale (time or frequency). Every name asked for must be present, and every row must hold
    one finite number a column: anything else is a garbled file and raises.
    """
    try:
        with open(path) as stream:
            header = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    if not header or not rows:
        raise MeasureError(f"{path} holds no data")
    wanted = [header[0]] + [name for name in names if name != header[0]]
    lowered = [name.lower() for name in header]
    missing = [name for name in wanted if name.lower() not in lowered]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)} (it has {', '.join(header)})")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path} has a row that is not all numbers") from None
    if table.ndim != 2 or table.shape[1] != len(header):
        raise MeasureError(f"{path} has rows of another length than its header")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    columns = {name: table[:, lowered.index(name.lower())] for name in wanted}
    columns["scale"] = table[:, 0]
    if np.any(np.diff(columns["scale"]) < 0):
        raise MeasureError(f"{path}: its scale does not rise")
    return columns


def crossings(t, v, level, rising=True):
    """Times at which v crosses level upward (rising) or downward, by linear interpolation."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    above = v > level
    if rising:
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    frac = (level - v[idx]) / (v[idx + 1] - v[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def sample_at(t, v, times):
    """v at the given times, by linear interpolation. Every time must lie inside the trace."""
    t, v, times = np.asarray(t, float), np.asarray(v, float), np.atleast_1d(np.asarray(times, float))
    if times.size == 0:
        raise MeasureError("no sampling instant")
    if times.min() < t[0] or times.max() > t[-1]:
        raise MeasureError(f"a sampling instant lies outside the trace ({t[0]:.4g} s .. {t[-1]:.4g} s)")
    return np.interp(times, t, v)


def held_samples(t, v, clock, level, delay, count):
    """The last `count` values of v, each read `delay` seconds after a falling edge of clock through level.

    This is how the ADC sees the filter: its sampling switch opens on the falling edge of smp, and the voltage held
    on its capacitor just after is the sample.
    """
    edges = crossings(t, clock, level, rising=False)
    edges = edges[edges + delay <= t[-1]]
    if edges.size < count:
        raise MeasureError(f"only {edges.size} falling clock edges in the trace, {count} wanted")
    if count < 1 or not math.isfinite(delay):
        raise MeasureError("a record needs one sample or more and a finite delay")
    return sample_at(t, v, edges[-count:] + delay)


def held_between(t, v, clock, level, delay, start, stop):
    """The held values (as held_samples) of every falling clock edge between start and stop."""
    edges = crossings(t, clock, level, rising=False)
    edges = edges[(edges >= start) & (edges + delay <= stop)]
    if edges.size == 0:
        raise MeasureError(f"no falling clock edge between {start:.4g} s and {stop:.4g} s")
    return sample_at(t, v, edges + delay)


def read_wrdata_ac(path, names):
    """{name: complex array} of an AC wrdata file, where each complex vector fills two columns of the same name
    (real, then imaginary part). The scale is the frequency, under "scale"."""
    real = read_wrdata(path, [])
    with open(path) as stream:
        header = [name.lower() for name in stream.readline().split()]
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    found = {"scale": real["scale"]}
    for name in names:
        where = [i for i, word in enumerate(header) if word == name.lower()]
        if len(where) != 2 or where[1] != where[0] + 1:
            raise MeasureError(f"{path} has no complex column pair {name} (it has {', '.join(header)})")
        found[name] = table[:, where[0]] + 1j * table[:, where[1]]
    return found


def read_printed(path, names):
    """{name: value} from lines 'name = number' that ngspice's print wrote; every name must be there once."""
    try:
        with open(path) as stream:
            lines = stream.read().split("\n")
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    found = {}
    for line in lines:
        left, sep, right = line.partition("=")
        if sep:
            try:
                found[left.strip().lower()] = float(right.split()[0])
            except (ValueError, IndexError):
                raise MeasureError(f"{path}: '{line.strip()}' is not 'name = number'") from None
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise MeasureError(f"{path} has no value of {', '.join(missing)}")
    values = {name: found[name.lower()] for name in names}
    if not all(math.isfinite(value) for value in values.values()):
        raise MeasureError(f"{path} holds a value that is not finite")
    return values


# The ADC model of benches/harness.inc: the isolated bottom plates of the ADC on the outputs (adcbp, adcbn) and of
# its reference copy (adcrbp, adcrbn), which samples the known signal v(adcrefp) - v(adcrefn).
ADC_NODES = ["v(adcbp)", "v(adcbn)", "v(adcrbp)", "v(adcrbn)", "v(adcrefp)", "v(adcrefn)"]
ADC_READ_DELAY = 6e-9      # after the clock falls, once the top plates are at vcm (from 1.5 to 3 ns) and before
                           # the reset (12 ns or later)
ADC_GAIN_FROM = 2e-6       # the reference copy's samples before this are not used for its gain
ADC_GAIN_RANGE = (-1.05, -0.8)


def adc_gain(reference, known):
    """The ADC model's gain g from its reference copy: the least-squares slope of its samples against the known
    signal at the same instants. The model inverts (g = -C / (C + Cp)), so a g outside ADC_GAIN_RANGE, a known
    signal that does not move, or samples that do not follow it within 1 % rms is a broken reference and raises."""
    reference, known = np.asarray(reference, float), np.asarray(known, float)
    if reference.size != known.size or reference.size < 8:
        raise MeasureError("the ADC's reference copy needs 8 or more samples, as many as its known signal")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(known))):
        raise MeasureError("the ADC's reference samples are not all finite")
    spread = np.std(known)
    if not spread > 1e-3:
        raise MeasureError("the ADC's known reference signal does not move: no gain can be fitted")
    gain, offset = np.polyfit(known, reference, 1)
    residue = np.std(reference - (gain * known + offset))
    if residue > 1e-2 * abs(gain) * spread:
        raise MeasureError(f"the ADC's reference copy does not follow its known signal ({residue:.3g} V rms off)")
    if not ADC_GAIN_RANGE[0] <= gain <= ADC_GAIN_RANGE[1]:
        raise MeasureError(f"the ADC model's gain is {gain:.4g}, outside {ADC_GAIN_RANGE[0]} .. {ADC_GAIN_RANGE[1]}")
    return float(gain)


def adc_samples(data, clock="v(smp)", delay=ADC_READ_DELAY, gain_from=ADC_GAIN_FROM):
    """(instants, samples): what the ADC model converts, one sample for each fall of its clock.

    A sample is v(adcbp) - v(adcbn), read `delay` after the fall, over the ADC model's own gain (adc_gain of its
    reference copy, which runs on smp, over its samples from gain_from on). It is the differential voltage that the
    ADC's input held at the fall (outp - outn); the instant given is the fall itself. `clock` names the ADC's clock
    in data (v(smp), or v(adcclk) when the ADC runs from CLK).
    """
    missing = [name for name in ["scale", clock, "v(smp)"] + ADC_NODES if name not in data]
    if missing:
        raise MeasureError(f"the ADC's samples need {', '.join(missing)}, which the run did not save")
    t = data["scale"]
    samples = []
    for name in (clock, "v(smp)"):
        edges = crossings(t, data[name], 0.5 * (data[name].max() + data[name].min()), rising=False)
        edges = edges[edges + delay <= t[-1]]
        if edges.size == 0:
            raise MeasureError(f"{name} never falls in the trace")
        samples.append(edges)
    instants, reference_instants = samples
    if not delay > 0 or not math.isfinite(delay):
        raise MeasureError("the ADC is read a finite time after its clock falls")
    used = reference_instants[reference_instants >= gain_from]
    reference = sample_at(t, data["v(adcrbp)"] - data["v(adcrbn)"], used + delay)
    known = sample_at(t, data["v(adcrefp)"] - data["v(adcrefn)"], used)
    gain = adc_gain(reference, known)
    return instants, sample_at(t, data["v(adcbp)"] - data["v(adcbn)"], instants + delay) / gain


def adc_record(data, count, clock="v(smp)"):
    """The last `count` ADC samples of a run (adc_samples), as (instants, samples)."""
    instants, samples = adc_samples(data, clock)
    if count < 1 or samples.size < count:
        raise MeasureError(f"the run holds {samples.size} ADC samples, {count} wanted")
    return instants[-count:], samples[-count:]


def adc_between(data, start, stop, clock="v(smp)"):
    """The ADC samples (adc_samples) whose clock falls between start and stop."""
    instants, samples = adc_samples(data, clock)
    inside = (instants >= start) & (instants <= stop)
    if not np.any(inside):
        raise MeasureError(f"no ADC sample between {start:.4g} s and {stop:.4g} s")
    return samples[inside]
