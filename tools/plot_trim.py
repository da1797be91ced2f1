"""Plot of the trim's residuals: the output offset of each mismatch sample before trim and with its trimmed code, from a
signoff run's rows offset_untrimmed and offset_trimmed.

    python3 tools/plot_trim.py RUN OUT.png [--label TEXT]
RUN is the folder of a signoff run of signoff/korund.toml (build/signoff/korund); the figures are read from
spec/values.csv.
"""

import argparse
import csv
import os
import re
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)

import matplotlib                                        # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt                          # noqa: E402
import numpy as np                                       # noqa: E402

from measure import MeasureError                         # noqa: E402

BEFORE, AFTER = "offset_untrimmed", "offset_trimmed"
LIMIT_MV = 2.0
SAMPLE = re.compile(r"^(\S+) sample (\d+)$")


def offsets(path):
    """[(sample, offset before trim, offset after trim)] in mV, by sample number, from a signoff values.csv.

    Every sample must have exactly one figure in each row, and both rows the same samples."""
    rows = {BEFORE: {}, AFTER: {}}
    try:
        with open(path, newline="") as stream:
            table = list(csv.DictReader(stream))
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    for entry in table:
        if entry.get("row") not in rows:
            continue
        match = SAMPLE.match((entry.get("where") or "").strip())
        if not match:
            raise MeasureError(f"{path}: '{entry.get('where')}' of row {entry['row']} names no sample")
        sample = int(match.group(2))
        try:
            value = float(entry["value"])
        except (TypeError, ValueError):
            raise MeasureError(f"{path}: '{entry.get('value')}' of row {entry['row']} is not a number") from None
        if not np.isfinite(value):
            raise MeasureError(f"{path}: row {entry['row']} holds a value that is not finite")
        if sample in rows[entry["row"]]:
            raise MeasureError(f"{path}: sample {sample} appears twice in row {entry['row']}")
        rows[entry["row"]][sample] = value
    if not rows[BEFORE] or not rows[AFTER]:
        raise MeasureError(f"{path} lacks row {BEFORE if not rows[BEFORE] else AFTER}")
    if set(rows[BEFORE]) != set(rows[AFTER]):
        odd = sorted(set(rows[BEFORE]) ^ set(rows[AFTER]))
        raise MeasureError(f"{path}: samples {odd} have a figure in one row only")
    return [(sample, rows[BEFORE][sample], rows[AFTER][sample]) for sample in sorted(rows[BEFORE])]


def plot(run, out, label=""):
    found = offsets(os.path.join(run, "spec", "values.csv"))
    samples = np.array([sample for sample, _, _ in found])
    before = np.array([value for _, value, _ in found])
    after = np.array([value for _, _, value in found])

    fig, ax = plt.subplots(figsize=(8, 3.8), dpi=100)
    ax.axhspan(-LIMIT_MV, LIMIT_MV, color="0.92", label=f"offset after trim, limit +/-{LIMIT_MV:g} mV")
    ax.vlines(samples, before, after, color="0.6", lw=0.8)
    ax.plot(samples, before, "o", mfc="none", color="C3", ms=5,
            label="before trim, code 32 (schematic, integ1 extracted)")
    ax.plot(samples, after, "o", color="C0", ms=5, label="after trim, trimmed code (model)")
    ax.axhline(0, color="0.3", lw=0.6)
    ax.set_xticks(samples)
    ax.set_xlabel("mismatch sample")
    ax.set_ylabel("output offset outp - outn (mV)")
    ax.set_title(f"Offset trim, {samples.size} mismatch samples at tt" + (f" ({label})" if label else ""), fontsize=9)
    low = min(before.min(), after.min(), -LIMIT_MV)
    high = max(before.max(), after.max(), LIMIT_MV)
    ax.set_ylim(low - 0.1 * (high - low), high + 0.3 * (high - low))
    ax.legend(loc="upper center", ncol=3, fontsize=7)
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def main(argv):
    parser = argparse.ArgumentParser(description="trim residuals from a signoff run")
    parser.add_argument("run")
    parser.add_argument("out")
    parser.add_argument("--label", default="")
    args = parser.parse_args(argv[1:])
    plot(args.run, args.out, args.label)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
