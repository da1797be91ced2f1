"""Plot of the response: the ideal response of the realised capacitors behind the prefilter (model/ladder.py), with the
transistor gains of a signoff run's response bench at each corner as points.

    python3 tools/plot_response.py RUN OUT.png [--label TEXT]
RUN is the folder of a signoff run of signoff/korund.toml (build/signoff/korund); the gains are read from
spec/response/CORNER/post.log.
"""

import argparse
import os
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)

import matplotlib                                                         # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt                                           # noqa: E402
import numpy as np                                                        # noqa: E402

from measure import MeasureError                                          # noqa: E402
from model.ladder import db, mim_capacitance, prefilter, realised, response   # noqa: E402
from model.noise_budget import PREFILTER_R                                # noqa: E402
from tools.l11_table import figures                                       # noqa: E402
from tools.results_table import CORNERS                                   # noqa: E402

FS = 10e6
SOURCE_R = 100.0        # the benches' source resistance a side
TONES = [(100e3, "gain_100k_small_db"), (500e3, "gain_500k_db"), (2e6, "gain_2m_db")]
MARKERS = {"tt": "o", "ss_hot": "s", "ss_cold": "D", "ff_cold": "^"}


def ideal_db(f, cells=os.path.join(ROOT, "cells")):
    """|V3/Vin| in dB of the difference equations with the capacitor ratios realised in cells/, behind the drawn
    prefilter (its nominal R a side plus the source's 100 ohm, and its MIM C) and loaded by C4's sampling, a factor
    1 / (1 + (R + 100) C4 fs) as tools/l11_table.py takes it."""
    capacitance = sum(mim_capacitance(os.path.join(cells, "prefilter.spice")).values())
    c4 = mim_capacitance(os.path.join(cells, "integ1.spice"))["xc4a"]
    load = 1.0 / (1.0 + (PREFILTER_R + SOURCE_R) * c4 * FS)
    f = np.atleast_1d(np.asarray(f, dtype=float))
    return db(response(f, FS, realised(cells))[2] * prefilter(f, PREFILTER_R, capacitance, SOURCE_R) * load)


def corner_gains(run, corners=CORNERS):
    """{corner: [gain at 100 kHz, 500 kHz, 2 MHz] in dB} from the response bench's post.log at every corner."""
    found = {}
    for corner in corners:
        path = os.path.join(run, "spec", "response", corner, "post.log")
        try:
            printed = figures(path)
        except OSError as error:
            raise MeasureError(f"no response run at {corner}: {error}") from None
        missing = [name for _, name in TONES if name not in printed]
        if missing:
            raise MeasureError(f"{path} has no {', '.join(missing)}")
        found[corner] = [printed[name] for _, name in TONES]
    return found


def plot(run, out, label=""):
    gains = corner_gains(run)
    grid = np.logspace(4, np.log10(FS / 2), 400)
    tones = np.array([f for f, _ in TONES])
    ideal = ideal_db(tones)

    fig, (left, right) = plt.subplots(1, 2, figsize=(8, 3.8), dpi=100, gridspec_kw={"width_ratios": [3, 2]})
    left.semilogx(grid, ideal_db(grid), color="0.3", lw=1.2, label="ideal, realised ratios and prefilter (model)")
    for corner, values in gains.items():
        left.plot(tones, values, MARKERS.get(corner, "x"), ms=5, mfc="none", label=f"{corner}")
        right.plot(tones / 1e3, np.array(values) - ideal, MARKERS.get(corner, "x") + "-", ms=5, mfc="none", lw=0.6,
                   label=corner)
    left.set_xlabel("frequency (Hz)")
    left.set_ylabel("gain (dB)")
    left.set_ylim(-60, 0)
    left.set_title("points: schematic, integ1 extracted", fontsize=9)
    left.legend(loc="lower left", fontsize=7)
    left.grid(True, which="both", lw=0.3)
    right.axhline(0, color="0.3", lw=0.8)
    right.set_xscale("log")
    right.set_xticks(tones / 1e3, ["100", "500", "2000"])
    right.set_xlabel("frequency (kHz)")
    right.set_ylabel("transistors - ideal (dB)")
    right.set_title("gap to the ideal curve", fontsize=9)
    right.grid(True, lw=0.3)
    fig.suptitle("KORUND-LADDER response" + (f" ({label})" if label else ""), fontsize=10)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def main(argv):
    parser = argparse.ArgumentParser(description="response plot from a signoff run")
    parser.add_argument("run")
    parser.add_argument("out")
    parser.add_argument("--label", default="")
    args = parser.parse_args(argv[1:])
    plot(args.run, args.out, args.label)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
