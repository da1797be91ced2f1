"""Figures of the trimdac bench (benches/trimdac.sp), printed as 'name = number'.

Reads $SIGNOFF_DIR/charges.txt (the charge per code in fC, Vr and the C4 replica). Figures: lsb_fc (end-point LSB,
per side), step16_lsb, step32_lsb, step48_lsb (the steps into the major carries), dnl_min_step_lsb (the least of
them), lsb_out_mv (the LSB at the filter's output, LSB / C4), vr_mv, q_code0_fc, q_code32_fc, q_code63_fc.
"""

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
