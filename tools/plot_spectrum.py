"""Plot of the tone bench's spectrum at one corner: the record of ADC samples that gives the gain and THD (as
benches/post_adc.py takes it), each bin against the fundamental.

    python3 tools/plot_spectrum.py RUN OUT.png [--corner tt] [--label TEXT]
RUN is the folder of a signoff run of signoff/korund.toml (build/signoff/korund); the samples are read from
spec/tone/CORNER/adc.dat.
"""

import argparse
import os
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import matplotlib                                                  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt                                    # noqa: E402
import numpy as np                                                 # noqa: E402

from measure import MeasureError                                   # noqa: E402
from measure.spectrum import gain_db, thd_db, tone                 # noqa: E402
from measure.traces import ADC_NODES, adc_record, read_wrdata      # noqa: E402
from post_adc import MODES                                         # noqa: E402

FS, COUNT, ((_, TONE_HZ, PEAK),), _ = MODES["tone"]
FLOOR_DBC = -160.0


def spectrum_dbc(x, fs, f):
    """(bin frequencies, level of each bin in dB against the tone at f) of the coherent record x, without its mean.

    Levels are peak amplitudes, as tone() gives the fundamental's; a bin with nothing in it reads FLOOR_DBC."""
    fundamental = abs(tone(x, fs, f))
    if not fundamental > 0:
        raise MeasureError(f"no tone at {f:g} Hz in the record")
    x = np.asarray(x, dtype=float)
    amplitude = 2.0 * np.abs(np.fft.rfft(x - x.mean())) / x.size
    if x.size % 2 == 0:
        amplitude[-1] /= 2.0
    freq = np.arange(amplitude.size) * fs / x.size
    with np.errstate(divide="ignore"):
        level = 20.0 * np.log10(amplitude / fundamental)
    return freq, np.maximum(level, FLOOR_DBC)


def record(run, corner):
    path = os.path.join(run, "spec", "tone", corner, "adc.dat")
    _, x = adc_record(read_wrdata(path, ADC_NODES + ["v(smp)"]), COUNT)
    return x


def plot(run, out, corner="tt", label=""):
    x = record(run, corner)
    freq, level = spectrum_dbc(x, FS, TONE_HZ)
    gain, thd = gain_db(x, FS, TONE_HZ, PEAK), thd_db(x, FS, TONE_HZ)

    fig, ax = plt.subplots(figsize=(8, 3.8), dpi=100)
    bottom = max(FLOOR_DBC, float(np.floor(level[1:].min() / 10) * 10) - 10)
    ax.vlines(freq[1:] / 1e3, bottom, level[1:], color="C0", lw=1.5)
    ax.plot(freq[1:] / 1e3, level[1:], "o", color="C0", ms=3)
    k = int(round(TONE_HZ * COUNT / FS))
    harmonics = [h * k for h in range(2, 6)]
    ax.vlines(freq[harmonics] / 1e3, bottom, level[harmonics], color="C3", lw=1.5, label="H2 to H5 (THD)")
    ax.plot(freq[harmonics] / 1e3, level[harmonics], "o", color="C3", ms=3)
    ax.legend(loc="upper right", fontsize=7)
    ax.set_ylim(bottom, 10)
    ax.set_xlim(0, FS / 2e3)
    ax.set_xlabel(f"frequency (kHz), {COUNT} samples at {FS / 1e6:g} MHz")
    ax.set_ylabel("level (dB against the tone)")
    ax.set_title(f"ADC samples at {corner}, 1 Vpp differential {TONE_HZ / 1e3:g} kHz: "
                 f"gain {gain:.3f} dB, THD {thd:.1f} dB"
                 + (f"\n{label}" if label else ""), fontsize=9)
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def main(argv):
    parser = argparse.ArgumentParser(description="tone spectrum from a signoff run")
    parser.add_argument("run")
    parser.add_argument("out")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--label", default="")
    args = parser.parse_args(argv[1:])
    plot(args.run, args.out, args.corner, args.label)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
