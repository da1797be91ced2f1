"""The real-number model's fits, its parameter files, its noise budget, and the model itself in Icarus."""

import math
import os
import re
import subprocess

import numpy as np
import pytest

from measure import MeasureError
from measure.model import charge_fit, gain_error_db, gain_fit, hd3_db, sndr_db, tau_fit, worst
from model import noise_budget, params
from model.ladder import mapping

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "model")
FS = 10e6
RATIOS = mapping(FS, 500e3)


# ---- the ratios of an integrator from its steps ---------------------------------------------------------------

def integ1_steps(a4, a5, a6, gain, levels, periods=12):
    """Transfers of integ1's charge equation with a finite-gain OTA, for input steps u and a moving V2:
    (V1 + s) - (V1 + s)old = a4 (u - s) - a5 (V1 + s) - a6 (V2 + s), s = V1 / gain."""
    u = np.repeat(levels, periods)
    v2 = 0.3 * np.sin(np.arange(u.size) * 0.37)
    v1 = np.zeros(u.size)
    for n in range(1, u.size):
        old = v1[n - 1] * (1 + 1 / gain)
        rhs = old + a4 * u[n] - a6 * v2[n]
        v1[n] = rhs / (1 + a5 + (1 + a4 + a5 + a6) / gain)
    s = v1 / gain
    y = (v1 + s)[1:] - (v1 + s)[:-1]
    return y, [u[1:] - s[1:], -(v1[1:] + s[1:]), -(v2[1:] + s[1:])]


def test_ratios_from_steps():
    a = RATIOS["c4_c7"]
    y, columns = integ1_steps(a, 0.9 * a, 1.05 * a, 2000.0, [0.5, -0.5, 0.2, -0.3])
    found, offset = charge_fit(y, columns)
    assert found == pytest.approx([a, 0.9 * a, 1.05 * a], rel=1e-6)
    assert offset == pytest.approx(0.0, abs=1e-9)


def test_ratio_of_a_unit_short():
    # a 9-unit C5 against 10-unit C4 and C6: -10 %, not lost in the fit
    a = RATIOS["c4_c7"]
    y, columns = integ1_steps(a, 0.9 * a, a, 1500.0, [0.4, -0.4, 0.1])
    found, _ = charge_fit(y, columns)
    assert 100 * (found[1] / a - 1) == pytest.approx(-10.0, abs=1e-3)
    assert 100 * (found[0] / a - 1) == pytest.approx(0.0, abs=1e-3)


def test_ratio_fit_refuses():
    y, columns = integ1_steps(0.37, 0.37, 0.37, 2000.0, [0.5, -0.5])
    with pytest.raises(MeasureError):
        charge_fit(y[:10], [c[:10] for c in columns])              # too few transfers
    with pytest.raises(MeasureError):
        charge_fit(y, [columns[0], 2 * columns[0], columns[2]])      # two branches that move together
    bad = y.copy()
    bad[3] = np.nan
    with pytest.raises(MeasureError):
        charge_fit(bad, columns)
    with pytest.raises(MeasureError):
        charge_fit(y, [columns[0][:-1], columns[1], columns[2]])


# ---- OTA gain and compression, HD3 ----------------------------------------------------------------------------

def test_gain_fit():
    v = np.linspace(-0.35, 0.35, 41)
    s = 1.5e-3 + v / 2500.0 * (1 + 0.8 * v ** 2)
    a0, k3 = gain_fit(v, s)
    assert a0 == pytest.approx(2500.0, rel=1e-6)
    assert k3 == pytest.approx(0.8, rel=1e-6)
    a0, _ = gain_fit(v, 1.5e-3 + v / 1250.0)
    assert a0 == pytest.approx(1250.0, rel=1e-6)


def test_gain_fit_refuses():
    v = np.linspace(-0.35, 0.35, 41)
    with pytest.raises(MeasureError):
        gain_fit(v, -v / 2000.0)                     # summing node against the output: positive feedback
    with pytest.raises(MeasureError):
        gain_fit(0.05 * v, v / 2000.0)               # too small a swing
    with pytest.raises(MeasureError):
        gain_fit(v[:5], v[:5] / 2000.0)
    s = v / 2000.0
    s[7] = np.inf
    with pytest.raises(MeasureError):
        gain_fit(v, s)


def test_hd3_against_a_spectrum():
    n, amplitude, a0, k3 = 1000, 0.25, 2000.0, 2.0
    v = amplitude * np.sin(2 * np.pi * 10 * np.arange(n) / n)
    s = v / a0 * (1 + k3 * v ** 2)
    spectrum = np.abs(np.fft.rfft(s))
    expected = 20 * math.log10(spectrum[30] / spectrum[10])
    assert hd3_db(a0, k3, amplitude) == pytest.approx(expected, abs=1e-6)
    s = v / a0 * (1 - k3 * v ** 2)
    spectrum = np.abs(np.fft.rfft(s))
    assert hd3_db(a0, -k3, amplitude) == pytest.approx(20 * math.log10(spectrum[30] / spectrum[10]), abs=1e-6)
    # weak compression: twice the swing, 12 dB more third harmonic
    assert hd3_db(a0, 0.01, 2 * amplitude) - hd3_db(a0, 0.01, amplitude) == pytest.approx(12.04, abs=0.05)
    with pytest.raises(MeasureError):
        hd3_db(-a0, k3, amplitude)


# ---- settling time constant ------------------------------------------------------------------------------------

def transfer_trace(tau, step=0.27, slew=5e-9, start=10e-9, end=55e-9):
    """A transfer that slews for `slew` to 60 % of its step, then settles exponentially with tau."""
    t = np.linspace(0, 60e-9, 6001)
    v = np.zeros_like(t)
    ramp = (t >= start) & (t < start + slew)
    v[ramp] = 0.6 * step * (t[ramp] - start) / slew
    tail = t >= start + slew
    v[tail] = step - 0.4 * step * np.exp(-(t[tail] - start - slew) / tau)
    return t, v, start, end


def test_tau_fit():
    for tau in (2e-9, 4e-9):
        t, v, start, end = transfer_trace(tau)
        assert tau_fit(t, v, start, end) == pytest.approx(tau, rel=0.02)
    t, v, start, end = transfer_trace(3e-9, step=-0.05)
    assert tau_fit(t, v, start, end) == pytest.approx(3e-9, rel=0.02)


def test_tau_fit_refuses():
    t, v, start, end = transfer_trace(4e-9)
    with pytest.raises(MeasureError):
        tau_fit(t, np.full_like(t, 0.9), start, end)           # flat: a stuck amplifier
    with pytest.raises(MeasureError):
        tau_fit(t, 1e-4 * v, start, end)                       # a step too small to read
    with pytest.raises(MeasureError):
        tau_fit(t, v, start, 70e-9)                            # past the trace
    grow = np.where(t > start, 0.1 * np.exp((t - start) / 10e-9), 0.1)
    with pytest.raises(MeasureError):
        tau_fit(t, grow, start, end)                           # runs away
    ramp = np.clip((t - start) / 40e-9, 0, 1) * 0.27
    with pytest.raises(MeasureError):
        tau_fit(t, ramp, start, start + 40e-9)                 # still slewing at the window's end


def test_worst_in_both_orders():
    assert worst([3.1e-9, 4.2e-9]) == worst([4.2e-9, 3.1e-9]) == 4.2e-9
    with pytest.raises(MeasureError):
        worst([])
    with pytest.raises(MeasureError):
        worst([3e-9, -1e-9])


# ---- the model against the transistors, and the SNDR -----------------------------------------------------------

def test_gain_error():
    n = 40
    phase = 2 * np.pi * 500e3 * np.arange(n) / FS
    model = 0.0355 * np.sin(phase + 0.3)
    transistor = 0.0340 * np.sin(phase + 0.2) + 0.002
    expected = 20 * math.log10(0.0355 / 0.0340)
    assert gain_error_db(model, transistor, FS, 500e3, 0.1) == pytest.approx(expected, abs=1e-9)
    assert gain_error_db(transistor, model, FS, 500e3, 0.1) == pytest.approx(-expected, abs=1e-9)
    with pytest.raises(MeasureError):
        gain_error_db(model[:37], transistor, FS, 500e3, 0.1)        # not a whole number of periods
    with pytest.raises(MeasureError):
        gain_error_db(model, np.zeros(n), FS, 500e3, 0.1)


def test_sndr():
    n = 8000
    rng = np.random.default_rng(7)
    phase = 2 * np.pi * 100e3 * np.arange(n) / FS
    signal = 0.25 * np.sin(phase)
    harmonic = 0.25 * 10 ** (-70 / 20) * np.sin(3 * phase)
    noise = rng.normal(0, 1, n)
    noise *= 100e-6 / noise.std()
    x = signal + harmonic + noise + 0.01
    full = 10 * math.log10((0.25 ** 2 / 2) / ((0.25 * 10 ** (-70 / 20)) ** 2 / 2 + 100e-6 ** 2))
    assert sndr_db(x, FS, 100e3) == pytest.approx(full, abs=0.3)
    # in 0..500 kHz a tenth of the white noise is left, and the third harmonic
    band = 10 * math.log10((0.25 ** 2 / 2) / ((0.25 * 10 ** (-70 / 20)) ** 2 / 2 + 0.1 * 100e-6 ** 2))
    assert sndr_db(x, FS, 100e3, band=500e3) == pytest.approx(band, abs=0.5)
    assert sndr_db(signal + 2 * noise, FS, 100e3) == pytest.approx(sndr_db(signal + noise, FS, 100e3) - 6.02, abs=0.05)


def test_sndr_refuses():
    n = 8000
    x = 0.25 * np.sin(2 * np.pi * 100e3 * np.arange(n) / FS)
    with pytest.raises(MeasureError):
        sndr_db(x, FS, 100.3e3)                     # not coherent
    with pytest.raises(MeasureError):
        sndr_db(1e-9 * x + 0.1 * np.sin(2 * np.pi * 200e3 * np.arange(n) / FS), FS, 100e3)   # tone not the largest
    with pytest.raises(MeasureError):
        sndr_db(x, FS, 100e3, band=50e3)            # band below the tone
    bad = x.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        sndr_db(bad, FS, 100e3)


# ---- the noise budget ------------------------------------------------------------------------------------------

def recorded(name):
    with open(os.path.join(CASES, name)) as stream:
        for line in stream:
            words = line.split("#", 1)[0].split()
            if len(words) == 2:
                return float(words[1])
    raise AssertionError(f"no figure in {name}")


def test_ktc_terms_of_the_netlists():
    # every branch, both phases, both sides: 68 uV in 0..500 kHz with the realised capacitors
    result = noise_budget.budget(noise_budget.capacitors(os.path.join(ROOT, "cells")))
    assert result["ktc_only_uv"] == pytest.approx(68.5, abs=0.5)
    assert result["prefilter_uv"] < 5


def test_ktc_scales_with_the_capacitors():
    caps = noise_budget.capacitors(os.path.join(ROOT, "cells"))
    double = {cell: {name: 2 * value for name, value in found.items()} for cell, found in caps.items()}
    a, b = noise_budget.budget(caps), noise_budget.budget(double)
    assert b["ktc_only_uv"] == pytest.approx(a["ktc_only_uv"] / math.sqrt(2), rel=1e-6)


def test_budget_against_the_recorded_noise():
    caps = noise_budget.capacitors(os.path.join(ROOT, "cells"))
    figure = recorded("noise_v1_tt.txt")
    result = noise_budget.budget(caps, 27.0, noise_v1_uv2=figure)
    assert result["noise_check_ratio"] == pytest.approx(figure / result["v1_transfer_computed_uv"] ** 2, rel=1e-9)
    assert 0.3 < result["noise_check_ratio"] < 3
    text = noise_budget.verdict(result)
    assert ("not within reach" in text) == (result["sndr_db"] < 66)
    for bad in (0.0, -5.0, math.nan):
        with pytest.raises(ValueError):
            noise_budget.budget(caps, 27.0, noise_v1_uv2=bad)


def test_noise_transfer_of_integ2_at_dc():
    # a charge into integ2 reaches V3 as 1 / (2 b) at DC: the resonator's middle is the loudest injection
    h = noise_budget.noise_transfer([1.0], FS, RATIOS)
    assert h[1, 0] == pytest.approx(1 / (2 * RATIOS["c8_c10"]), rel=1e-4)
    assert h[0, 0] == pytest.approx(1 / (2 * RATIOS["c4_c7"]), rel=1e-4)


# ---- parameter files -------------------------------------------------------------------------------------------

def test_parameter_names_match_the_model():
    with open(os.path.join(ROOT, "model", "korund_ladder_model.sv")) as stream:
        names = re.findall(r'^\s+\d+: return "(\w+)";', stream.read(), re.M)
    assert tuple(names) == params.NAMES


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "a.params"
    values = dict(params.NOMINAL, ota1_a0=1234.5)
    params.write(path, values, "two\nlines")
    assert params.read(path) == values
    with pytest.raises(ValueError):
        params.write(path, {k: v for k, v in values.items() if k != "lsb_mv"})
    with pytest.raises(ValueError):
        params.write(path, dict(values, gain_db=1.0))
    path.write_text(path.read_text() + "lsb_mv 1.2 extra\n")
    with pytest.raises(ValueError):
        params.read(path)


# ---- the model in Icarus ---------------------------------------------------------------------------------------

def build(tmp_path, bench):
    program = str(tmp_path / "tb.vvp")
    done = subprocess.run(["iverilog", "-g2012", "-o", program, bench,
                           os.path.join(ROOT, "model", "korund_ladder_model.sv")], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return program


def run_model(program, *args):
    return subprocess.run(["vvp", "-n", program, *args], capture_output=True, text=True)


def printed(text):
    return {m[1]: float(m[2]) for m in re.finditer(r"^(\w+) = (\S+)", text, re.M)}


@pytest.fixture(scope="module")
def trim_program(tmp_path_factory):
    return build(tmp_path_factory.mktemp("trim"), os.path.join(CASES, "trim_path_tb.sv"))


def test_trim_path(tmp_path, trim_program):
    path = tmp_path / "p.params"
    params.write(path, dict(params.NOMINAL, vos_out_mv=7.5, lsb_mv=1.3, cmp_vos0_mv=5.0, cmp_vos1_mv=-20.0,
                            ota1_a0=2000, ota2_a0=1500, ota3_a0=2500, c5_c7_err_pct=1.0, c9_c10_err_pct=-2.0))
    done = run_model(trim_program, f"+model_params={path}", "+model_seed=3")
    found = printed(done.stdout)
    # cal high: the input at 1.15/0.65 V is not seen; the output settles to vos - lsb (code - 32)
    assert found["level_32_mv"] == pytest.approx(7.5, abs=1e-3)
    assert found["level_40_mv"] == pytest.approx(7.5 - 8 * 1.3, abs=1e-3)
    # 7.5 mV straight is above 5 mV; crossed, -7.5 mV is above -20 mV
    assert found["highs"] == 100 and found["strobes"] == 100
    done = run_model(trim_program, f"+model_params={path}", "+model_seed=3", "+set_lsb")
    assert printed(done.stdout)["level_40_mv"] == pytest.approx(7.5 - 8 * 2.0, abs=1e-3)


def test_comparator_threshold_per_swap_state(tmp_path, trim_program):
    path = tmp_path / "p.params"
    params.write(path, dict(params.NOMINAL, vos_out_mv=-3.0, cmp_vos0_mv=-2.0, cmp_vos1_mv=2.5))
    done = run_model(trim_program, f"+model_params={path}", "+model_seed=1")
    counts = [int(m) for m in re.findall(r"^highs = (\d+)", done.stdout, re.M)]
    # straight: -3 < -2, never high; crossed: +3 > 2.5, always high
    assert counts == [0, 100]


@pytest.mark.parametrize("text, message", [
    ("lsb_mv 1.25 1.3\n", "not 'name value'"),
    ("gain_db 1\n", "unknown parameter"),
    ("lsb_mv 1.2.5x\n", "not 'name value'"),
])
def test_model_refuses_bad_files(tmp_path, trim_program, text, message):
    path = tmp_path / "p.params"
    params.write(path, params.NOMINAL)
    path.write_text(path.read_text() + text)
    done = run_model(trim_program, f"+model_params={path}", "+model_seed=1")
    assert done.returncode != 0 and message in done.stdout + done.stderr


def test_model_refuses_missing_inputs(tmp_path, trim_program):
    path = tmp_path / "p.params"
    params.write(path, params.NOMINAL)
    short = tmp_path / "short.params"
    short.write_text("\n".join(line for line in path.read_text().split("\n") if not line.startswith("ota2_a0")))
    for args, message in (([f"+model_params={tmp_path / 'none.params'}", "+model_seed=1"], "can't open"),
                          ([f"+model_params={short}", "+model_seed=1"], "ota2_a0 is missing"),
                          ([f"+model_params={path}"], "model_seed"),
                          (["+model_seed=1"], "model_params")):
        done = run_model(trim_program, *args)
        assert done.returncode != 0 and message in done.stdout + done.stderr, args


def test_model_response_matches_the_difference_equations(tmp_path):
    from measure.spectrum import gain_db
    from model.ladder import ideal_gains_db
    program = build(tmp_path, os.path.join(ROOT, "tb", "korund_model_tb.sv"))
    path = tmp_path / "p.params"
    # C4 as good as absent, so that the ideal response (no loading of the prefilter) applies
    params.write(path, dict(params.NOMINAL, c4_pf=1e-6))
    out = tmp_path / "x.dat"
    done = run_model(program, f"+model_params={path}", "+model_seed=1", f"+out={out}", "+f1=100e3", "+a1=0.1",
                     "+f2=500e3", "+a2=0.1", "+f3=2e6", "+a3=0.1", "+settle=300", "+count=1000")
    assert done.returncode == 0, done.stdout
    x = np.loadtxt(out, skiprows=1)[:, 1]
    expected = ideal_gains_db(FS, RATIOS, 1000.0, 26e-12)
    for f, value in zip((100e3, 500e3, 2e6), expected):
        assert gain_db(x, FS, f, 0.1) == pytest.approx(value, abs=0.01), f
    # with C4 loading the prefilter the passband drops by about (R + 100 ohm) C4 fs = 1.1 %
    params.write(path, params.NOMINAL)
    run_model(program, f"+model_params={path}", "+model_seed=1", f"+out={out}", "+f1=100e3", "+a1=0.1",
              "+settle=300", "+count=1000")
    x = np.loadtxt(out, skiprows=1)[:, 1]
    assert gain_db(x, FS, 100e3, 0.1) - expected[0] == pytest.approx(20 * math.log10(1 - 0.011), abs=0.02)
