"""Synthetic adc.dat files for the posts of the top-level benches: an ideal ADC model on a clean smp, with the
reference copy of benches/harness_core.inc on its known signal."""

import numpy as np

from measure.traces import crossings


def smp_wave(t, period=50e-9, high_from=2e-9, high_to=None, edge=0.5e-9, vdd=1.8):
    """smp high from high_from to high_to (0.48 of the period if not given) in each period, with linear edges."""
    high_to = 0.48 * period if high_to is None else high_to
    phase = t % period
    rise = np.clip((phase - high_from) / edge, 0, 1)
    fall = np.clip((high_to - phase) / edge, 0, 1)
    return vdd * np.minimum(rise, fall)


def adc_file(path, vout, t, period=50e-9, gain=-0.95, hold=(3e-9, 12e-9)):
    """adc.dat on the instants t of an ideal ADC model that holds gain x vout(fall) over `hold` after each fall of
    smp (the harness's model resets from 12 ns at 10 MHz, from 10 to 17 ns at 20 MHz), with its reference copy on the
    0.25 V peak 100 kHz signal of the harness. The held value is interpolated on the time grid (0.5 ns costs a 4 MHz
    tone 2e-4 dB)."""
    smp = smp_wave(t, period)
    falls = crossings(t, smp, 0.9, rising=False)

    def held(signal):
        plates = np.zeros_like(t)
        for edge in falls:
            plates[(t >= edge + hold[0]) & (t < edge + hold[1])] = gain * np.interp(edge, t, signal)
        return plates

    known = 0.25 * np.sin(2 * np.pi * 1e5 * t)
    main, reference = held(vout), held(known)
    columns = {"time": t, "v(adcbp)": 0.9 + main / 2, "v(adcbn)": 0.9 - main / 2,
               "v(adcrbp)": 0.9 + reference / 2, "v(adcrbn)": 0.9 - reference / 2,
               "v(adcrefp)": 0.9 + known / 2, "v(adcrefn)": 0.9 - known / 2, "v(smp)": smp,
               "v(outp)": 0.9 + vout / 2, "v(outn)": 0.9 - vout / 2}
    with open(path, "w") as stream:
        stream.write(" " + " ".join(columns) + "\n")
        np.savetxt(stream, np.column_stack(list(columns.values())), fmt="%.12e")
    return str(path)
