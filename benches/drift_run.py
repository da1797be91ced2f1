"""Drift bench, one mismatch sample trimmed at 27 C and 1.8 V as on the tester, then run at its corner."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from trim_run import ROOT, SAVED, TOP_DECK, WINDOWS, code_sources, macro_levels, ngspice, trim_sample   # noqa: E402

ROOM = ".temp 27\n.param vdd=1.8"
WINDOW = {"held": WINDOWS["v32"]}


def main():
    folder, header, netlist = (os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    seed = int(os.environ.get("SIGNOFF_SEED", "1") or 1)
    room = os.path.join(folder, "room")
    os.makedirs(room, exist_ok=True)
    trimmed = trim_sample(room, header, netlist, corner=ROOM, seed=seed)
    code = trimmed["code"]

    # the corner's own supply and temperature, the code held from the start and cal low all through
    ngspice(folder, "held.sp", TOP_DECK.format(header=header, netlist=netlist, root=ROOT, corner="", saved=" ".join(SAVED),
                                               cal_at="7u", cal_edge="7.001u", code=code_sources([(0.0, code)]),
                                               stop=f"{WINDOW['held'][1]:.6g}"))
    held = macro_levels(os.path.join(folder, "top.dat"), WINDOW)["held"]
    # offset_trim_mv is the model's at 27 C and 1.8 V, offset_drift_mv the schematic's at the corner
    figures = {"code": code, "offset_trim_mv": trimmed["offset_after_mv"], "offset_drift_mv": held,
               "drift_mv": held - trimmed["offset_after_mv"]}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
