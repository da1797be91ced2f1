"""The README's table of results from a signoff run's spec/values.csv.

    python3 tools/results_table.py build/signoff/korund/spec/values.csv

One row for each specification row, with its limit, the value at each corner (the range where a row has samples)
and the figure's source. A stretch row with limits says so after its name, and a value outside its limits is in bold.
"""

import csv
import sys

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
MODEL_FIGURES = {"offset_trimmed"}   # computed on the model from transistor figures (benches/trim_run.py)
# figures whose source is not their bench's
FIGURE_SOURCES = {"trim.vos_mv": "schematic", "trim.noise_mv": "estimate from .noise, schematic",
                  "model.gain_err_500k_db": "model against schematic, integ1 extracted",
                  "model.sndr_db": "model, noise an estimate from .noise", "model.model_gain_100k_db": "model",
                  "model.model_atten_2m_db": "model", "trim_rtl.failures": "model (logic)",
                  "reset.unknown_outputs": "logic", "flow.route_violations": "OpenROAD flow",
                  "flow.setup_slack_ns": "OpenROAD flow", "flow.hold_slack_ns": "OpenROAD flow"}
# benches whose circuit holds no integ1, while every other bench simulates integ1 as extracted from its layout
BLOCK_BENCHES = {"switches", "clk_phases", "comparator", "trimdac", "dac_switches", "ota_ac", "prefilter"}


def load_limits(path):
    import tomllib
    rows = {}
    for name in path:
        with open(name, "rb") as stream:
            for row in tomllib.load(stream).get("spec", []):
                rows[row["name"]] = row
    return rows


def misses(spec, value):
    """True when value lies outside the row's limits (a row with none misses nothing)."""
    low, high = spec.get("min"), spec.get("max")
    return (low is not None and value < low) or (high is not None and value > high)


def main(argv):
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    limits = load_limits(["signoff/korund.limits.toml", "signoff/korund.toml"])
    values = {}
    with open(argv[1]) as stream:
        for row in csv.DictReader(stream):
            corner = row["where"].split()[0].rstrip(",")
            values.setdefault(row["row"], {}).setdefault(corner, []).append(float(row["value"]))
    print("| row | limit | " + " | ".join(CORNERS) + " | source |")
    print("|---|---|" + "---|" * len(CORNERS) + "---|")
    for name, spec in limits.items():
        if name not in values:
            continue
        low, high = spec.get("min"), spec.get("max")
        limit = " to ".join(f"{x:g}" for x in (low, high) if x is not None) if low is not None and high is not None else (
            f">= {low:g}" if low is not None else f"<= {high:g}" if high is not None else "printed")
        cells = []
        for corner in CORNERS:
            found = values[name].get(corner)
            if not found:
                cells.append("")
            else:
                text = (f"{found[0]:.4g}" if len(found) == 1 else
                        f"{min(found):.3g} .. {max(found):.3g} ({len(found)})")
                cells.append(f"**{text}**" if any(misses(spec, x) for x in found) else text)
        bench = spec["figure"].split(".")[0]
        source = ("model" if name in MODEL_FIGURES else FIGURE_SOURCES.get(spec["figure"])
                  or ("schematic" if bench in BLOCK_BENCHES else "schematic, integ1 extracted"))
        label = f"{name} (stretch)" if spec.get("stretch") and limit != "printed" else name
        print(f"| {label} | {limit} {spec.get('unit', '')} | " + " | ".join(cells) + f" | {source} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
