"""Parameter files of the real-number model (model/korund_ladder_model.sv): one 'name value' a line, '#' comments.

    python3 -m model.params --nominal OUT [name=value ...]   a complete file of design values, some overridden
"""

import argparse
import math
import sys

# Every name that the model requires, with its design value. The design values are the mapping's ratios without
# error, an OTA far better than the real one, the prefilter's drawn R and C, and a trim path without offset; a bench
# that has measured figures writes those instead.
NOMINAL = {
    "prefilter_r_ohm": 1000.0,      # res_high_po a side
    "prefilter_c_pf": 26.0,         # across the prefilter's outputs
    "source_r_ohm": 100.0,          # the driving source a side, part of the prefilter's pole
    "c4_pf": 1.02245,               # C4 a side, which loads the prefilter while it samples
    "c4_c7_err_pct": 0.0, "c5_c7_err_pct": 0.0, "c6_c7_err_pct": 0.0,
    "c8_c10_err_pct": 0.0, "c9_c10_err_pct": 0.0,
    "c11_c13_err_pct": 0.0, "c12_c13_err_pct": 0.0,
    "ota1_a0": 1e6, "ota2_a0": 1e6, "ota3_a0": 1e6,
    "ota1_tau_ns": 1.0, "ota2_tau_ns": 1.0, "ota3_tau_ns": 1.0,
    "ota1_k3_per_v2": 0.0, "ota2_k3_per_v2": 0.0, "ota3_k3_per_v2": 0.0,
    "window_ns": 45.0,
    "noise1_uv": 0.0, "noise2_uv": 0.0, "noise3_uv": 0.0,
    "vos_out_mv": 0.0, "lsb_mv": 1.25,
    "cmp_vos0_mv": 0.0, "cmp_vos1_mv": 0.0, "cmp_noise_mv": 0.0,
    "smp_rise_ns": 3.0, "smp_fall_ns": 0.5,
    "noise_out_uv": 0.0,
}
NAMES = tuple(NOMINAL)


def write(path, values, comment=""):
    """Write a complete parameter file; every name of NAMES once, each a finite number."""
    missing = [name for name in NAMES if name not in values]
    unknown = [name for name in values if name not in NOMINAL]
    if missing or unknown:
        raise ValueError(f"parameter file needs exactly the model's names: missing {missing}, unknown {unknown}")
    bad = [name for name in NAMES if not math.isfinite(float(values[name]))]
    if bad:
        raise ValueError(f"parameters not finite: {bad}")
    with open(path, "w") as stream:
        for line in comment.splitlines():
            stream.write(f"# {line}\n")
        for name in NAMES:
            stream.write(f"{name} {float(values[name]):.9g}\n")


def read(path):
    """{name: value} of a parameter file, checked as the model checks it."""
    values = {}
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            words = line.split("#", 1)[0].split()
            if not words:
                continue
            if len(words) != 2:
                raise ValueError(f"{path}:{number}: not 'name value': {line.strip()}")
            if words[0] not in NOMINAL:
                raise ValueError(f"{path}:{number}: unknown parameter {words[0]}")
            try:
                values[words[0]] = float(words[1])
            except ValueError:
                raise ValueError(f"{path}:{number}: '{words[1]}' is not a number") from None
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="write a parameter file of the real-number model")
    parser.add_argument("--nominal", metavar="OUT", required=True, help="write the design values to OUT")
    parser.add_argument("overrides", nargs="*", metavar="name=value")
    args = parser.parse_args(argv)
    values = dict(NOMINAL)
    for item in args.overrides:
        name, _, value = item.partition("=")
        if name not in NOMINAL:
            parser.error(f"unknown parameter {name}")
        values[name] = float(value)
    write(args.nominal, values, "design values of the real-number model (model.params --nominal)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
