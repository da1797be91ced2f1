"""Figures from the ADC samples of a top-level bench (tone, response, clk20), printed as 'name = number'.

The deck writes adc.dat (time, the ADC model's plates and its reference copy's, the known reference signal, v(smp),
the outputs) into its run folder ($SIGNOFF_DIR). Each sample is what the ADC model converts (measure.traces.
adc_samples): the charge on its isolated bottom plates after its top plates are driven to vcm, over the ADC model's
own gain. The same figures are also taken from the outputs themselves, read 1 ns before each fall of smp (names
with _out_). The record is the last whole number of tone periods: coherent, no window.
    python3 benches/post_adc.py tone      -> gain_100k_db, thd_db, power_mw             (1 Vpp differential, 100 kHz)
    python3 benches/post_adc.py tone_clk  -> the same from a copy of the tone deck whose ADC runs on v(adcclk) (CLK, buffered)
    python3 benches/post_adc.py response  -> gain_100k_small_db, gain_500k_db, atten_2m_db (three small tones)
    python3 benches/post_adc.py clk20     -> gain_200k_db, atten_4m_db, gain_1m_db      (20 MHz clock)
"""

import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

import numpy as np                                     # noqa: E402

from measure import MeasureError                       # noqa: E402
from measure.spectrum import gain_db, thd_db          # noqa: E402
from measure.traces import (ADC_GAIN_FROM, ADC_NODES, ADC_READ_DELAY, adc_gain, adc_record,   # noqa: E402
                            adc_samples, crossings, read_wrdata, sample_at)

OUT_BEFORE = 1e-9     # the outputs are read this long before smp falls

# At a 20 MHz clock the ADC model's plates are read as at 10 MHz, 6 ns after smp falls: its top plates are at vcm
# from 2.75 ns (tt) to 4 ns (ss_hot), and its reset starts 9.9 ns (ff_cold) to 16.7 ns (ss_cold) after the fall.
# check_still refuses a run whose plates move within 0.5 ns of that instant.
CLK20_READ_DELAY = ADC_READ_DELAY
STILL_SPAN = 0.5e-9
STILL_TOLERANCE = 2e-3

MODES = {
    # mode: (clock Hz, samples in the record, [(name, tone Hz, input peak differential V)], thd tone or None)
    "tone": (10e6, 100, [("gain_100k_db", 100e3, 0.5)], 100e3),
    "tone_clk": (10e6, 100, [("gain_100k_db", 100e3, 0.5)], 100e3),
    "response": (10e6, 100, [("gain_100k_small_db", 100e3, 0.1), ("gain_500k_db", 500e3, 0.1), ("gain_2m_db", 2e6, 0.1)], None),
    "clk20": (20e6, 100, [("gain_200k_db", 200e3, 0.1), ("gain_1m_db", 1e6, 0.1), ("gain_4m_db", 4e6, 0.1)], None),
}
ATTENUATION = {"response": ("atten_2m_db", "gain_100k_small_db", "gain_2m_db"),
               "clk20": ("atten_4m_db", "gain_200k_db", "gain_4m_db")}


def spectrum_figures(x, fs, tones, thd_tone, tag=""):
    found = {name.replace("gain_", f"gain_{tag}", 1): gain_db(x, fs, f, amplitude) for name, f, amplitude in tones}
    if thd_tone:
        found[f"thd_{tag}db"] = thd_db(x, fs, thd_tone)
    return found


def figures(mode, path, until=None):
    """The mode's figures from adc.dat; `until` (s) ends the run there, as a shorter run would have."""
    fs, count, tones, thd_tone = MODES[mode]
    clock = "v(adcclk)" if mode == "tone_clk" else "v(smp)"
    names = ADC_NODES + ["v(smp)", "v(outp)", "v(outn)"] + ["v(adcclk)"] * (mode == "tone_clk")
    data = read_wrdata(path, names + ["i(vdd)"] * mode.startswith("tone"))
    if until is not None:
        keep = data["scale"] <= until
        data = {name: values[keep] for name, values in data.items()}
    if mode == "clk20":
        instants, x = adc_samples(data, clock, delay=CLK20_READ_DELAY)
        if x.size < count:
            raise MeasureError(f"the run holds {x.size} ADC samples, {count} wanted")
        instants, x = instants[-count:], x[-count:]
        check_rate(instants, fs)
        check_still(data, instants, CLK20_READ_DELAY)
    else:
        _, x = adc_record(data, count, clock)
    found = spectrum_figures(x, fs, tones, thd_tone)
    found["offset_mv"] = 1e3 * float(x.mean())

    # the outputs themselves, 1 ns before smp falls
    t, smp = data["scale"], data["v(smp)"]
    falls = crossings(t, smp, 0.5 * (smp.max() + smp.min()), rising=False)
    falls = falls[falls + ADC_READ_DELAY <= t[-1]]
    if falls.size < count:
        raise MeasureError(f"only {falls.size} falls of smp in the run, {count} wanted")
    out = sample_at(t, data["v(outp)"] - data["v(outn)"], falls[-count:] - OUT_BEFORE)
    found.update(spectrum_figures(out, fs, tones, thd_tone, "out_"))

    if mode in ATTENUATION:
        name, low, high = ATTENUATION[mode]
        found[name] = found[low] - found[high]
        found[name.replace("atten_", "atten_out_")] = found[low.replace("gain_", "gain_out_")] - found[high.replace("gain_", "gain_out_")]
    # The ADC model's THD needs whole periods of its 100 kHz reference; 100 samples at 20 MHz hold half of one.
    if mode == "clk20":
        found.update(adc_alone(data, fs, count, thd=False, delay=CLK20_READ_DELAY))
    else:
        found.update(adc_alone(data, fs, count))
    if mode.startswith("tone"):
        found["power_mw"] = power_mw(data, t, fs, count)
    return found


def check_rate(instants, fs):
    """Raises unless every spacing of the record's sampling instants is within 1 % of 1 / fs: a run at another clock
    has no figures of this mode."""
    spacing = np.diff(np.asarray(instants, float))
    if spacing.size == 0:
        raise MeasureError("a record of one sample has no clock rate")
    if np.any(np.abs(spacing * fs - 1.0) > 0.01):
        raise MeasureError(f"the ADC's clock is not {fs / 1e6:g} MHz: its periods run from {1e9 * spacing.min():.4g} to "
                           f"{1e9 * spacing.max():.4g} ns")


def check_still(data, instants, delay, span=STILL_SPAN, tolerance=STILL_TOLERANCE):
    """Raises unless the ADC model's plates, its own and its reference copy's, hold still from delay - span to
    delay + span after each of the record's instants: the rms of their change within tolerance of their rms. A read
    on the top plates' drive to vcm or on the reset is no sample."""
    t = data["scale"]
    instants = np.asarray(instants, float)
    if instants.size == 0 or not span > 0:
        raise MeasureError("no instant to check the ADC's plates at")
    for plus, minus in (("v(adcbp)", "v(adcbn)"), ("v(adcrbp)", "v(adcrbn)")):
        plates = data[plus] - data[minus]
        early = sample_at(t, plates, instants + delay - span)
        late = sample_at(t, plates, instants + delay + span)
        size = np.sqrt(np.mean(late ** 2))
        change = np.sqrt(np.mean((late - early) ** 2))
        if not size > 0 or not change <= tolerance * size:
            raise MeasureError(f"{plus[2:-2]}/{minus[2:-2]} move by {change / size if size > 0 else math.inf:.3g} of "
                               f"their rms within {1e9 * span:g} ns of the read {1e9 * delay:g} ns after the clock falls")


def adc_alone(data, fs, count, thd=True, delay=ADC_READ_DELAY):
    """The ADC model's own gain and THD (left out with thd=False), from its reference copy (100 kHz, 0.25 V peak
    differential, 10 ohm) read `delay` after each fall of smp."""
    t, smp = data["scale"], data["v(smp)"]
    falls = crossings(t, smp, 0.5 * (smp.max() + smp.min()), rising=False)
    falls = falls[(falls + delay <= t[-1]) & (falls >= ADC_GAIN_FROM)]
    reference = sample_at(t, data["v(adcrbp)"] - data["v(adcrbn)"], falls + delay)
    known = sample_at(t, data["v(adcrefp)"] - data["v(adcrefn)"], falls)
    gain = adc_gain(reference, known)
    if reference.size < count:
        raise MeasureError(f"only {reference.size} reference samples, {count} wanted")
    if not thd:
        return {"adc_gain": gain}
    return {"adc_gain": gain, "adc_thd_db": thd_db(reference[-count:], fs, 100e3)}


def power_mw(data, t, fs, count):
    """The macro's mean supply power over the record (its last count clock periods), from i(vdd) and the corner's
    supply (SIGNOFF_VDD, or 1.8 V in a hand run)."""
    if "i(vdd)" not in data:
        raise MeasureError("the deck wrote no i(vdd)")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    start = t[-1] - count / fs
    inside = t >= start
    if np.count_nonzero(inside) < 10:
        raise MeasureError("too few points in the record to average the supply current")
    current = -np.trapezoid(data["i(vdd)"][inside], t[inside]) / (t[inside][-1] - t[inside][0])
    return 1e3 * vdd * current


def main(argv):
    if len(argv) != 2 or argv[1] not in MODES:
        print(__doc__, file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    for name, value in figures(argv[1], os.path.join(folder, "adc.dat")).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
