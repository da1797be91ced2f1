"""The transistor gain beside the ideal response of the realised capacitors, with each corner's prefilter.

    python3 tools/l11_table.py RUN_SPEC_FOLDER PREFILTER_SPEC_FOLDER

The first folder holds a signoff run's response runs (response/CORNER/post.log), the second the prefilter bench's
runs (prefilter/CORNER/run.log). A missing figure stops the table.
"""

import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

import numpy as np                                            # noqa: E402

from model.ladder import db, ideal_gains_db, realised         # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
FS = 10e6
C4_NOMINAL = 1.0225e-12       # cells/integ1.spice, at the typical MIM value
C_NOMINAL = 26.085e-12        # the prefilter's capacitance at tt (prefilter bench)
FIGURE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(path):
    found = {}
    with open(path) as stream:
        for line in stream:
            match = FIGURE.match(line)
            if match:
                found[match.group(1)] = float(match.group(2))
    return found


def need(found, name, path):
    if name not in found:
        sys.exit(f"{path} has no {name}")
    return found[name]


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    run, pre = argv[1], argv[2]
    ratios = realised(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells"))
    print("| corner | R a side (ohm) | C (pF) | f (kHz) | transistors (dB) | ideal (dB) | gap (dB) |")
    print("|---|---|---|---|---|---|---|")
    for corner in CORNERS:
        path = os.path.join(pre, "prefilter", corner, "run.log")
        p = figures(path)
        r, c = need(p, "r_ohm", path), 1e-12 * need(p, "c_pf", path)
        # the ideal gain behind this corner's prefilter (its R with the bench's 100 ohm source, and its C), loaded
        # by the sampling capacitor, with C4 scaled to the corner's MIM value
        load = 1.0 / (1.0 + (r + 100.0) * C4_NOMINAL * (c / C_NOMINAL) * FS)
        ideal = ideal_gains_db(FS, ratios, r, c) + db(load)
        response_path = os.path.join(run, "response", corner, "post.log")
        response = figures(response_path)
        measured = [need(response, name, response_path) for name in ("gain_100k_small_db", "gain_500k_db", "gain_2m_db")]
        for f, m, i in zip((100, 500, 2000), measured, ideal):
            print(f"| {corner} | {r:.0f} | {1e12 * c:.2f} | {f} | {m:.3f} | {i:.3f} | {m - i:+.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
