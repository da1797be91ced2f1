"""Noise budget of the filter over 0 to 500 kHz at its output, and what the stretch SNDR of 66 dB would cost.

Every term is white once sampled, so each is a variance per clock period that the filter's own difference equations
carry to the output:
  - kT/C of every branch capacitor, in both phases and on both sides, as charge on the integrating capacitor;
  - each OTA's thermal noise in its transfer phase, sampled when the phase ends, 2 gamma kT / (beta C_Leff);
  - each OTA's noise in its hold phase, sampled by the next stage's branches (and by the ADC on V3);
  - the prefilter's resistors, 4kTR a side through the RC pole, folded by C4's sampling.
The capacitors are the realised ones of the integrators' netlists. The transfer-phase terms of integ1 are checked
against .noise of integ1 frozen in its transfer phase (benches/model_run.py); all noise here is an estimate.

    python3 -m model.noise_budget [--netlist cells] [--temp 27] [--noise-v1-uv2 FIGURE] [--thd-db -70]
"""

import argparse
import math
import sys

import numpy as np

from model.ladder import mapping, mim_capacitance

BOLTZMANN = 1.380649e-23
FS = 10e6
BAND = 500e3
FULL_SCALE_RMS = 0.25 / math.sqrt(2.0)      # V3 for 1 Vpp differential in, at -6.02 dB
STRETCH_SNDR_DB = 66.0
GAMMA_NF = 2.0                # OTA excess noise: input pair with folding sinks and output sources (estimate)
OTA_POWER_MW = 3.5            # the three OTAs of the power budget, which scale with gm
MACRO_POWER_MW = 4.6
POWER_LIMIT_MW = 6.0

# Per integrator (side a of each array): feedback capacitor, damping branch, other branches in its transfer
# phase, estimates of the summing node's parasitic and of the output load in the transfer and hold phases, and
# which branches of the next stages sample its output while it holds.
INTEGRATORS = {
    "integ1": {"feedback": ("xc7a", "xc7at"), "damping": "xc5a", "inputs": ("xc4a", "xc6a"),
               "cp_pf": 0.12 + 0.3, "load_pf": 0.2, "hold_readers": (("integ2", "xc8a"),)},
    "integ2": {"feedback": ("xc10a", "xc10at"), "damping": None, "inputs": ("xc8a", "xc9a"),
               "cp_pf": 0.12, "load_pf": 0.2, "hold_readers": (("integ1", "xc6a"), ("integ3", "xc11a"))},
    "integ3": {"feedback": ("xc13a", "xc13at"), "damping": "xc12a", "inputs": ("xc11a",),
               "cp_pf": 0.12, "load_pf": 0.35, "hold_readers": (("integ2", "xc9a"),)},
}
# the DAC's 0.3 pF on integ1's summing nodes is in its cp_pf; the ADC reads V3 during ph1 with 1 pF a side
ADC_PF = 1.0
PREFILTER_R = 1000.0
PREFILTER_C = 26e-12


def capacitors(folder):
    """{integrator: {instance: F}} of the MIM capacitors of the three integrators' netlists."""
    return {name: mim_capacitance(f"{folder}/{name}.spice") for name in INTEGRATORS}


def noise_transfer(f, fs, ratios):
    """|V3 / q_k| at the frequencies f for a charge q_k (over its integrating capacitor, in V) added to integrator k's
    equation once a period, k = 1, 2, 3; an array of shape (3, len(f))."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    out = np.empty((3, f.size))
    a4, a5, a6 = ratios["c4_c7"], ratios["c5_c7"], ratios["c6_c7"]
    b8, b9 = ratios["c8_c10"], ratios["c9_c10"]
    a11, a12 = ratios["c11_c13"], ratios["c12_c13"]
    for i, value in enumerate(f):
        za = np.exp(-2j * np.pi * value / fs)
        ac = 1.0 / (1.0 - za)
        m = np.array([[1 + a5 * ac, a6 * ac, 0], [-b8 * za * ac, 1, -b9 * za * ac], [0, a11 * ac, 1 + a12 * ac]])
        for k in range(3):
            rhs = np.zeros(3, dtype=complex)
            rhs[k] = ac
            out[k, i] = abs(np.linalg.solve(m, rhs)[2])
    return out


def band_power_gain(fs, ratios, band=BAND, points=400):
    """For each integrator, the output variance in 0..band per unit variance a period of its charge noise."""
    f = (np.arange(points) + 0.5) * band / points
    h = noise_transfer(f, fs, ratios)
    return (h ** 2).mean(axis=1) * band / (fs / 2)


def prefilter_noise(temp_k, r, c, fs, ratios, band=BAND, folds=60, points=400):
    """Output variance in 0..band of the prefilter's two resistors (4kTR a side) through the RC pole, folded by
    sampling, and through the filter (whose DC gain is 1/2)."""
    from model.ladder import response
    density = 2.0 * 4.0 * BOLTZMANN * temp_k * r
    f = (np.arange(points) + 0.5) * band / points
    rc = lambda x: 1.0 / (1.0 + (2.0 * np.pi * x * 2.0 * r * c) ** 2)
    folded = sum(rc(k * fs + f) + rc((k + 1) * fs - f) for k in range(folds))
    filt = np.abs(response(f, fs, ratios)[2]) ** 2
    return float(np.mean(density * folded * filt) * band)


def terms(caps, temp_c=27.0, gamma_nf=GAMMA_NF, fs=FS):
    """Variance terms (V^2) per integrator, in units of charge over its integrating capacitor, a period each."""
    kt = BOLTZMANN * (temp_c + 273.15)
    found = {}
    for name, spec in INTEGRATORS.items():
        c = caps[name]
        cf = sum(c[i] for i in spec["feedback"])
        damping = c[spec["damping"]] if spec["damping"] else 0.0
        inputs = sum(c[i] for i in spec["inputs"])
        branches = inputs + damping
        # kT/C: every branch, both phases, both sides
        ktc = 2 * 2 * kt * branches / cf ** 2
        # OTA in transfer: feedback cf + damping, beta against the inputs and the summing node
        c_feedback = cf + damping
        c_in = inputs + 1e-12 * spec["cp_pf"]
        beta = c_feedback / (c_feedback + c_in)
        c_leff = 1e-12 * spec["load_pf"] + c_feedback * (1 - beta)
        ota_out = 2 * gamma_nf * kt / (beta * c_leff)
        # The summing node's charge is conserved through the transfer, so what stays on C_f when the phase ends is
        # the OTA's noise times (1 - beta), not its whole output noise.
        ota = ota_out * (1 - beta) ** 2 * ((cf + damping) / cf) ** 2
        # OTA in hold: C_f around it, the readers' branches as its load
        readers = sum(caps[cell][inst] for cell, inst in spec["hold_readers"])
        c_hold = readers + 1e-12 * spec["load_pf"] + (ADC_PF * 1e-12 if name == "integ3" else 0.0)
        beta_hold = cf / (cf + 1e-12 * spec["cp_pf"])
        hold = 2 * gamma_nf * kt / (beta_hold * (c_hold + cf * (1 - beta_hold)))
        found[name] = {"ktc": ktc, "ota": ota, "hold_out": hold, "ota_out": ota_out,
                       "switch_out": 2 * kt * branches / c_feedback ** 2}
    return found


def budget(caps, temp_c=27.0, gamma_nf=GAMMA_NF, fs=FS, thd_db=-70.0, noise_v1_uv2=None):
    """The budget as a dict of rms figures (uV) and its verdict on the stretch SNDR.

    noise_v1_uv2: V1's variance (uV^2) from .noise of integ1 frozen in its transfer phase; when given, every
    transfer-phase term is scaled by its ratio to the computed one (the check), and the result says so."""
    ratios = mapping(fs, fs / 20)
    t = terms(caps, temp_c, gamma_nf, fs)
    # the check: V1's noise in integ1's frozen transfer phase, switches and OTA, against .noise
    check = None
    computed_v1 = t["integ1"]["switch_out"] + t["integ1"]["ota_out"]
    if noise_v1_uv2 is not None:
        if not (noise_v1_uv2 > 0 and math.isfinite(noise_v1_uv2)):
            raise ValueError(f"the .noise figure must be a positive variance, got {noise_v1_uv2!r}")
        check = 1e-12 * noise_v1_uv2 / computed_v1
    # the OTA terms (gamma_nf is the uncertain factor) follow the check
    scale = 1.0 if check is None else max(0.0, (1e-12 * noise_v1_uv2 - t["integ1"]["switch_out"]) / t["integ1"]["ota_out"])
    gains = band_power_gain(fs, ratios)
    # per-period charge noise of each integrator: its own kT/C of the other phase, its transfer term, and the
    # hold noise of the outputs that its branches sample
    b8, b9, a6, a11 = ratios["c8_c10"], ratios["c9_c10"], ratios["c6_c7"], ratios["c11_c13"]
    per_period = {}
    for k, name in enumerate(INTEGRATORS):
        own = t[name]["ktc"] + scale * t[name]["ota"]
        per_period[name] = own
    per_period["integ1"] += scale * a6 ** 2 * t["integ2"]["hold_out"]
    per_period["integ2"] += scale * (b8 ** 2 * t["integ1"]["hold_out"] + b9 ** 2 * t["integ3"]["hold_out"])
    per_period["integ3"] += scale * a11 ** 2 * t["integ2"]["hold_out"]
    out = {f"{name}_uv": 1e6 * math.sqrt(per_period[name] * gains[k]) for k, name in enumerate(INTEGRATORS)}
    out["ktc_only_uv"] = 1e6 * math.sqrt(sum(t[name]["ktc"] * gains[k] for k, name in enumerate(INTEGRATORS)))
    out["ota_transfer_uv"] = 1e6 * math.sqrt(sum(scale * t[name]["ota"] * gains[k] for k, name in enumerate(INTEGRATORS)))
    out["hold_out_uv"] = 1e6 * math.sqrt(scale * t["integ3"]["hold_out"] * BAND / (fs / 2))
    out["prefilter_uv"] = 1e6 * math.sqrt(prefilter_noise(temp_c + 273.15, PREFILTER_R, PREFILTER_C, fs, ratios))
    total = sum((out[f"{name}_uv"] * 1e-6) ** 2 for name in INTEGRATORS) + (out["hold_out_uv"] * 1e-6) ** 2 \
        + (out["prefilter_uv"] * 1e-6) ** 2
    out["total_uv"] = 1e6 * math.sqrt(total)
    distortion = FULL_SCALE_RMS * 10 ** (thd_db / 20)
    out["distortion_uv"] = 1e6 * distortion
    out["snr_db"] = 20 * math.log10(FULL_SCALE_RMS / math.sqrt(total))
    out["sndr_db"] = 20 * math.log10(FULL_SCALE_RMS / math.sqrt(total + distortion ** 2))
    allowed = (FULL_SCALE_RMS / 10 ** (STRETCH_SNDR_DB / 20)) ** 2 - distortion ** 2
    # every term falls as 1/k when every capacitor grows k times (the prefilter's R falls k times with its C)
    out["cap_scale_for_stretch"] = total / allowed if allowed > 0 else math.inf
    out["power_for_stretch_mw"] = MACRO_POWER_MW + OTA_POWER_MW * (out["cap_scale_for_stretch"] - 1)
    out["noise_check_ratio"] = check if check is not None else math.nan
    out["v1_transfer_computed_uv"] = 1e6 * math.sqrt(computed_v1)
    out["ota_scale"] = scale
    out["per_period_uv"] = {name: 1e6 * math.sqrt(per_period[name]) for name in INTEGRATORS}
    out["hold_out_period_uv"] = 1e6 * math.sqrt(scale * t["integ3"]["hold_out"])
    return out


def verdict(result, thd_db=-70.0):
    """The budget's conclusion as sentences for the design notes."""
    k = result["cap_scale_for_stretch"]
    text = (f"In 0 to 500 kHz the output carries {result['total_uv']:.1f} uV rms of noise (estimate), of which kT/C of "
            f"the branches is {result['ktc_only_uv']:.1f} uV, the OTAs in transfer {result['ota_transfer_uv']:.1f} uV, "
            f"OTA3 in hold as the ADC samples it {result['hold_out_uv']:.1f} uV and the prefilter's resistors "
            f"{result['prefilter_uv']:.1f} uV. With THD at {thd_db:.0f} dB ({result['distortion_uv']:.1f} uV) the SNDR "
            f"is {result['sndr_db']:.1f} dB for 1 Vpp differential at 100 kHz.")
    if result["sndr_db"] >= STRETCH_SNDR_DB:
        return text + f" The stretch SNDR of {STRETCH_SNDR_DB:.0f} dB is within reach as built."
    if math.isinf(k):
        return text + f" Distortion alone exceeds the stretch SNDR of {STRETCH_SNDR_DB:.0f} dB: no capacitor scaling reaches it."
    return text + (f" The stretch SNDR of {STRETCH_SNDR_DB:.0f} dB is not within reach as built. Every term falls as "
                   f"1/k when every capacitor grows k times, so it needs k = {k:.2f}: {k:.2f} times the capacitor "
                   f"area, gm and OTA current {k:.2f} times to keep the settling, and the prefilter's R {k:.2f} times "
                   f"lower with its C {k:.2f} times larger to keep its pole and loading. The supply power would be "
                   f"about {result['power_for_stretch_mw']:.1f} mW against the {POWER_LIMIT_MW:.0f} mW limit.")


def main(argv=None):
    parser = argparse.ArgumentParser(description="noise budget over 0 to 500 kHz (an estimate)")
    parser.add_argument("--netlist", default="cells", metavar="FOLDER")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--thd-db", type=float, default=-70.0)
    parser.add_argument("--gamma-nf", type=float, default=GAMMA_NF)
    parser.add_argument("--noise-v1-uv2", type=float, help="V1 variance from .noise of integ1 in its transfer phase")
    args = parser.parse_args(argv)
    result = budget(capacitors(args.netlist), args.temp, args.gamma_nf, thd_db=args.thd_db,
                    noise_v1_uv2=args.noise_v1_uv2)
    for key, value in result.items():
        if isinstance(value, dict):
            for name, number in value.items():
                print(f"{key}_{name} = {number:.6g}")
        else:
            print(f"{key} = {value:.6g}")
    print(verdict(result, args.thd_db))
    return 0


if __name__ == "__main__":
    sys.exit(main())
