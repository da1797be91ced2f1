"""Figures of the trimdac bench, the DAC's LSB a side, its steps at the major carries and its LSB at the output."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure.traces import read_printed       # noqa: E402
from measure.trim import carry_steps          # noqa: E402

CODES = [0, 15, 16, 31, 32, 47, 48, 63]


def figures(path):
    values = read_printed(path, [f"q{code}_fc" for code in CODES] + ["vr_mv", "c4_pf"])
    charges = {code: values[f"q{code}_fc"] for code in CODES}
    lsb, steps, least = carry_steps(charges)
    found = {"lsb_fc": lsb}
    found.update({f"step{carry}_lsb": step for carry, step in steps.items()})
    found.update({"dnl_min_step_lsb": least, "lsb_out_mv": lsb / values["c4_pf"], "vr_mv": values["vr_mv"],
                  "q_code0_fc": charges[0], "q_code32_fc": charges[32], "q_code63_fc": charges[63]})
    return found


def main():
    for name, value in figures(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "charges.txt")).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
