"""LDI leapfrog mapping of the doubly terminated third-order Butterworth ladder, and its ideal response.

The ladder is Rg = RL = R = 1, C1 = C3 = 1, L2 = 2 (elements 1, 2, 1). The LDI transformation with the corner
prewarped gives s0 = 1 / (2 sin(pi fc / fs)) (the corner normalised to one rad/s), and the half-delay correction of the
switched-capacitor terminations shrinks both end capacitors: C' = C - 1 / (2 s0 Rg). Every capacitor ratio follows
("Switched-capacitor filters: lecture notes", sections "Design of leapfrog SC-filter" and "Identifying coefficients
leapfrog SC-filter"; its V'III line names V'I where V'II is meant).

The difference equations, with V1 and V3 updated in phase 2 and V2 in phase 1 of each clock period, are
    C7  (V1[n] - V1[n-1]) = C4 Vin[n-1/2] - C5 V1[n] - C6 V2[n]
    C10 (V2[n] - V2[n-1]) = C8 V1[n-1] + C9 V3[n-1]
    C13 (V3[n] - V3[n-1]) = -C11 V2[n] - C12 V3[n]
so that, in z of one clock period,
    V1 = a z^-1/(1 - z^-1) Vin - a/(1 - z^-1) V1 - a/(1 - z^-1) V2       a = C4/C7 = C5/C7 = C6/C7
    V2 = b z^-1/(1 - z^-1) (V1 + V3)                                    b = C8/C10 = C9/C10
    V3 = -a/(1 - z^-1) V2 - a/(1 - z^-1) V3                             a = C11/C13 = C12/C13
"""

import argparse
import math
import sys

import numpy as np


def mapping(fs, fc, rg=1.0, c1=1.0, l2=2.0, c3=1.0, r=1.0, rl=1.0):
    """The LDI constants and the capacitor ratios, as a dict."""
    if not (fs > 0 and 0 < fc < fs / 2):
        raise ValueError(f"need 0 < fc < fs/2, got fs={fs!r} fc={fc!r}")
    s0 = 1.0 / (2.0 * math.sin(math.pi * fc / fs))
    c1p = c1 - 1.0 / (2.0 * s0 * rg)
    c3p = c3 - 1.0 / (2.0 * s0 * rl)
    return {
        "s0": s0, "c1p": c1p, "c3p": c3p,
        "c4_c7": 1.0 / (s0 * rg * c1p), "c5_c7": 1.0 / (s0 * rg * c1p), "c6_c7": 1.0 / (s0 * r * c1p),
        "c8_c10": r / (s0 * l2), "c9_c10": r / (s0 * l2),
        "c11_c13": 1.0 / (s0 * r * c3p), "c12_c13": 1.0 / (s0 * rl * c3p),
    }


def response(f, fs, ratios):
    """Complex V1/Vin, V2/Vin, V3/Vin of the difference equations at the frequencies f (Hz), as three arrays."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    zi = np.exp(-2j * np.pi * f / fs)          # z^-1
    acc = 1.0 / (1.0 - zi)                      # 1/(1 - z^-1)
    out = np.empty((3, f.size), dtype=complex)
    for k, (za, ac) in enumerate(zip(zi, acc)):
        a4, a5, a6 = ratios["c4_c7"], ratios["c5_c7"], ratios["c6_c7"]
        b8, b9 = ratios["c8_c10"], ratios["c9_c10"]
        a11, a12 = ratios["c11_c13"], ratios["c12_c13"]
        # unknowns V1, V2, V3, with the input term on the right
        m = np.array([
            [1 + a5 * ac, a6 * ac, 0],
            [-b8 * za * ac, 1, -b9 * za * ac],
            [0, a11 * ac, 1 + a12 * ac],
        ])
        rhs = np.array([a4 * za * ac, 0, 0])
        out[:, k] = np.linalg.solve(m, rhs)
    return out


MIM_CA = 2e-15      # F/um^2, cap_mim_m3_1 at the typical corner
MIM_DW = 0.15       # um added to each side (the kit's sw_cap_mim_dw)
# capacitor instances of each branch in the integrators' netlists, side a
BRANCHES = {
    "c4_c7": ("integ1", ("xc4a",), ("xc7a", "xc7at")), "c5_c7": ("integ1", ("xc5a",), ("xc7a", "xc7at")),
    "c6_c7": ("integ1", ("xc6a",), ("xc7a", "xc7at")), "c8_c10": ("integ2", ("xc8a",), ("xc10a", "xc10at")),
    "c9_c10": ("integ2", ("xc9a",), ("xc10a", "xc10at")), "c11_c13": ("integ3", ("xc11a",), ("xc13a", "xc13at")),
    "c12_c13": ("integ3", ("xc12a",), ("xc13a", "xc13at")),
}


def mim_capacitance(path):
    """{instance: capacitance in F} of every cap_mim_m3_1 in a SPICE file, by the kit's area formula and m."""
    found = {}
    with open(path) as stream:
        for line in stream.read().replace("\n+", " ").split("\n"):
            words = line.split()
            if len(words) > 3 and words[3].lower() == "sky130_fd_pr__cap_mim_m3_1":
                values = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
                try:
                    w, l, m = float(values["w"]), float(values["l"]), float(values.get("m", 1))
                except (KeyError, ValueError):
                    raise ValueError(f"{path}: '{line.strip()}' has no w and l") from None
                found[words[0].lower()] = m * MIM_CA * (w + MIM_DW) * (l + MIM_DW)
    return found


def realised(folder):
    """{ratio: value} of the capacitor ratios that the integrators' netlists in folder realise."""
    caps, ratios = {}, {}
    for name, (cell, top, bottom) in BRANCHES.items():
        caps.setdefault(cell, mim_capacitance(f"{folder}/{cell}.spice"))
        try:
            ratios[name] = sum(caps[cell][i] for i in top) / sum(caps[cell][i] for i in bottom)
        except KeyError as missing:
            raise ValueError(f"{folder}/{cell}.spice has no capacitor {missing}") from None
    return ratios


def prefilter(f, r, c, rs=100.0):
    """Complex response of the differential RC prefilter at the frequencies f (Hz): r (ohm) a side with the source's
    own rs (ohm) a side in series, into c (F) across the outputs, so the pole is 1 / (2 pi 2 (r + rs) c)."""
    if not (r >= 0 and rs >= 0 and c > 0 and r + rs > 0):
        raise ValueError(f"need r, rs >= 0 and c > 0, got r={r!r} rs={rs!r} c={c!r}")
    f = np.atleast_1d(np.asarray(f, dtype=float))
    return 1.0 / (1.0 + 2j * np.pi * f * 2.0 * (r + rs) * c)


def ideal_gains_db(fs, ratios, r, c, rs=100.0, frequencies=(100e3, 500e3, 2e6)):
    """|V3/Vin| in dB of the difference equations with the prefilter ahead, at each frequency."""
    f = np.asarray(frequencies, dtype=float)
    return db(response(f, fs, ratios)[2] * prefilter(f, r, c, rs))


def db(x):
    return 20.0 * np.log10(np.abs(x))


def main(argv=None):
    parser = argparse.ArgumentParser(description="LDI leapfrog mapping and ideal response")
    parser.add_argument("--fs", type=float, default=10e6)
    parser.add_argument("--fc", type=float, default=500e3)
    parser.add_argument("--no-correction", action="store_true", help="leave the half-delay correction out, to show its effect")
    parser.add_argument("--netlist", metavar="FOLDER", help="print the ratios that the integrators in FOLDER realise")
    parser.add_argument("--prefilter", nargs=2, type=float, metavar=("R", "C"),
                        help="print the ideal gains with a prefilter of R ohm a side (plus 100 ohm of source) and C farad")
    args = parser.parse_args(argv)
    ratios = mapping(args.fs, args.fc)
    if args.no_correction:
        s0 = ratios["s0"]
        ratios.update(c4_c7=1 / s0, c5_c7=1 / s0, c6_c7=1 / s0, c11_c13=1 / s0, c12_c13=1 / s0)
    for key, value in ratios.items():
        print(f"{key} = {value:.6f}")
    if args.netlist:
        for key, value in realised(args.netlist).items():
            print(f"realised_{key} = {value:.6f}   ({1e2 * (value / ratios[key] - 1):+.3f} % from the mapping)")
    fs, fc = args.fs, args.fc
    if args.prefilter:
        used = realised(args.netlist) if args.netlist else ratios
        for f, value in zip((100e3, 500e3, 2e6), ideal_gains_db(fs, used, *args.prefilter)):
            print(f"ideal_{f / 1e3:g}k_db = {value:.4f}")
    points = {"gain_dc": 1.0, "gain_fc_over_5": fc / 5, "gain_fc": fc, "gain_4fc": 4 * fc}
    v = response(list(points.values()), fs, ratios)
    for (name, _), value in zip(points.items(), v[2]):
        print(f"{name}_db = {db(value):.4f}")
    print(f"atten_4fc_db = {db(v[2][1]) - db(v[2][3]):.4f}")
    grid = np.linspace(fc / 50, 2 * fc, 2000)
    v1 = response(grid, fs, ratios)[0]
    k = int(np.argmax(np.abs(v1)))
    print(f"v1_peak_db = {db(v1[k]):.4f}")
    print(f"v1_peak_hz = {grid[k]:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
