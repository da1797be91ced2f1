"""Plot of the tone bench's ADC samples from start-up, with the record that gives the gain and THD.

    python3 tools/plot_tone.py RUN/adc.dat OUT.png
"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

import matplotlib                                          # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt                            # noqa: E402
import numpy as np                                         # noqa: E402

from measure.spectrum import gain_db, thd_db              # noqa: E402
from measure.traces import ADC_NODES, adc_samples, read_wrdata   # noqa: E402


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    edges, x = adc_samples(read_wrdata(argv[1], ADC_NODES + ["v(smp)"]))
    record = x[-100:]
    gain, thd = gain_db(record, 10e6, 100e3, 0.5), thd_db(record, 10e6, 100e3)
    fig, ax = plt.subplots(figsize=(7, 3.2), dpi=100)
    ax.plot(1e6 * edges, 1e3 * x, ".", ms=3, label="ADC samples (schematic, tt)")
    ax.axvspan(1e6 * edges[-100], 1e6 * edges[-1], color="0.9", label="record")
    ax.set_xlabel("time (us)")
    ax.set_ylabel("outp - outn (mV)")
    ax.set_title(f"KORUND-LADDER, 1 Vpp diff 100 kHz: gain {gain:.3f} dB, THD {thd:.1f} dB")
    ax.legend(loc="lower right", fontsize=8)
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
