"""Short tests of the measurement code: known answers, both orders where a worst is picked, bad input."""

import math

import numpy as np
import pytest

from measure import MeasureError
from measure.loop import phase_margin, unity_frequency
from measure.settle import settle_time
from measure.spectrum import gain_db, thd_db, tone
from measure.traces import crossings, held_samples, read_wrdata, sample_at

FS, F0 = 10e6, 100e3


def sine(amplitude, n=100, f=F0, harmonics=(), offset=0.0, phase=0.3):
    k = np.arange(n)
    x = offset + amplitude * np.sin(2 * np.pi * f * k / FS + phase)
    for order, relative in harmonics:
        x += amplitude * relative * np.sin(2 * np.pi * order * f * k / FS + 0.7 * order)
    return x


# traces

def write(path, text):
    path.write_text(text)
    return path


def test_read_wrdata_columns(tmp_path):
    path = write(tmp_path / "a.dat", " time v(a) v(b)\n 0 1 2\n 1e-9 1.5 2.5\n")
    data = read_wrdata(path, ["v(b)"])
    assert list(data["v(b)"]) == [2.0, 2.5]
    assert list(data["scale"]) == [0.0, 1e-9]


@pytest.mark.parametrize("text, why", [
    (" time v(a)\n 0 1\n", "column"),                       # the asked column is missing
    (" time v(a) v(b)\n 0 1 x\n", "numbers"),              # garbled value
    (" time v(a) v(b)\n 0 1\n", "numbers|length"),         # short row
    (" time v(a) v(b)\n 0 1 nan\n", "finite"),             # not finite
    ("", "no data"),                                        # empty
    (" time v(a) v(b)\n 2 1 1\n 1 1 1\n", "rise"),         # time runs backwards
])
def test_read_wrdata_refuses(tmp_path, text, why):
    with pytest.raises(MeasureError, match=why):
        read_wrdata(write(tmp_path / "a.dat", text), ["v(b)"])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "none.dat", ["v(a)"])


def test_crossings_edges_and_direction():
    t = np.linspace(0, 1e-6, 10001)
    v = np.sin(2 * np.pi * 1e6 * t)
    up, down = crossings(t, v, 0.5, True), crossings(t, v, 0.5, False)
    assert up[0] == pytest.approx(math.asin(0.5) / (2 * np.pi * 1e6), abs=1e-12)
    assert down[0] == pytest.approx((0.5 - math.asin(0.5) / (2 * np.pi)) / 1e6, abs=1e-12)


def test_held_samples_reads_after_falling_edge():
    t = np.linspace(0, 1e-6, 100001)
    clock = np.where((t % 100e-9) < 50e-9, 1.8, 0.0)     # falls at 50, 150, ... ns
    ramp = t * 1e6                                        # 1 V per us
    got = held_samples(t, ramp, clock, 0.9, 1e-9, 3)
    assert got == pytest.approx([0.751, 0.851, 0.951], abs=2e-5)
    with pytest.raises(MeasureError):
        held_samples(t, ramp, clock, 0.9, 1e-9, 20)
    with pytest.raises(MeasureError):
        sample_at(t, ramp, [2e-6])


# spectrum

def test_gain_known_and_factor_two():
    assert gain_db(sine(0.25), FS, F0, 0.5) == pytest.approx(-6.0206, abs=1e-4)
    assert gain_db(sine(0.5), FS, F0, 0.5) == pytest.approx(0.0, abs=1e-9)
    assert gain_db(sine(0.25, offset=0.9), FS, F0, 0.5) == pytest.approx(-6.0206, abs=1e-4)


def test_tone_sign():
    assert np.angle(tone(sine(0.25, phase=0.0), FS, F0)) == pytest.approx(-np.pi / 2, abs=1e-9)
    assert np.angle(tone(-sine(0.25, phase=0.0), FS, F0)) == pytest.approx(np.pi / 2, abs=1e-9)


def test_thd_known_in_both_orders():
    first = thd_db(sine(0.25, harmonics=((2, 1e-3), (3, 1e-2))), FS, F0)
    second = thd_db(sine(0.25, harmonics=((2, 1e-2), (3, 1e-3))), FS, F0)
    assert first == pytest.approx(10 * math.log10(1e-6 + 1e-4), abs=1e-6)
    assert second == pytest.approx(first, abs=1e-9)
    assert thd_db(sine(0.25, harmonics=((5, 0.03),)), FS, F0) == pytest.approx(20 * math.log10(0.03), abs=1e-6)
    assert thd_db(sine(0.25, harmonics=((6, 0.03),)), FS, F0) < -300     # only H2 to H5 count


def test_spectrum_refuses_flat_incoherent_and_short():
    with pytest.raises(MeasureError):
        thd_db(np.full(100, 0.9), FS, F0)                 # flat trace, as from a stuck output
    with pytest.raises(MeasureError):
        gain_db(np.full(100, 0.9), FS, F0, 0.5)
    with pytest.raises(MeasureError, match="coherent"):
        gain_db(sine(0.25, n=97), FS, F0, 0.5)
    with pytest.raises(MeasureError):
        gain_db(sine(0.25)[:5], FS, F0, 0.5)
    with pytest.raises(MeasureError):
        gain_db(np.append(sine(0.25)[:-1], np.nan), FS, F0, 0.5)


# settling

def step_trace(tau, step, t0=10e-9, initial=0.9, n=20001, end=200e-9):
    t = np.linspace(0, end, n)
    v = initial + np.where(t > t0, step * (1 - np.exp(-(t - t0) / tau)), 0.0)
    return t, v


def test_settle_known_tau_and_sign():
    tau = 4e-9
    t, v = step_trace(tau, 0.185)
    got = settle_time(t, v, 10e-9, 150e-9, 0.9 + 0.185, 0.185)
    assert got == pytest.approx(tau * math.log(1000), rel=2e-3)
    t, v = step_trace(2 * tau, -0.185)
    assert settle_time(t, v, 10e-9, 150e-9, 0.9 - 0.185, -0.185) == pytest.approx(2 * tau * math.log(1000), rel=2e-3)
    with pytest.raises(MeasureError):     # a swapped sign is not the predicted step
        settle_time(t, v, 10e-9, 150e-9, 0.9 - 0.185, 0.185)


def test_settle_refuses_flat_stuck_and_unsettled():
    t = np.linspace(0, 200e-9, 2001)
    with pytest.raises(MeasureError):     # flat trace: no step at all
        settle_time(t, np.full_like(t, 0.9), 10e-9, 150e-9, 0.9, 0.185)
    with pytest.raises(MeasureError):     # stuck at a rail: the end value is not the predicted step
        settle_time(t, np.full_like(t, 1.8), 10e-9, 150e-9, 1.8, 0.185)
    t, v = step_trace(40e-9, 0.185)
    with pytest.raises(MeasureError, match="window"):
        settle_time(t, v, 10e-9, 60e-9, 0.9 + 0.185, 0.185)


# loop gain

def two_pole(f, a0=1e3, p1=1e3, p2=2e6):
    s = 1j * f
    return a0 / ((1 + s / p1) * (1 + s / p2))


def test_phase_margin_known():
    f = np.logspace(1, 9, 4001)
    t = two_pole(f)
    ft = unity_frequency(f, t)
    expected = 180 - math.degrees(math.atan(ft / 1e3)) - math.degrees(math.atan(ft / 2e6))
    assert phase_margin(f, t) == pytest.approx(expected, abs=0.05)
    assert phase_margin(f, two_pole(f, p2=1e7)) > phase_margin(f, t)


def test_phase_margin_worst_of_two_crossings_either_order():
    f = np.array([1e3, 1e4, 1e5, 1e6, 1e7, 1e8])
    mag = np.array([100.0, 2.0, 0.5, 2.0, 0.5, 0.1])
    worse_first = mag * np.exp(1j * np.radians([0, -120, -130, -100, -100, -150]))
    worse_second = mag * np.exp(1j * np.radians([0, -100, -100, -120, -130, -150]))
    assert phase_margin(f, worse_first) == pytest.approx(180 - 125, abs=1e-9)
    assert phase_margin(f, worse_second) == pytest.approx(180 - 125, abs=1e-9)


def test_phase_margin_refuses_dead_and_unfinished():
    f = np.logspace(1, 9, 101)
    with pytest.raises(MeasureError, match="dead"):
        phase_margin(f, 0.5 * two_pole(f, a0=1.0))
    with pytest.raises(MeasureError, match="higher"):
        phase_margin(f[:40], two_pole(f[:40]))
    with pytest.raises(MeasureError, match="negative-feedback"):
        phase_margin(f, -two_pole(f))


def test_middlebrook_known_loop():
    # An inverting amplifier of gain 1000 with 1 kohm output resistance, loaded by 2 kohm and by a 1k/1k divider
    # back to its input: T = 1000 x 1/2 x 1/2 = 250. Both injections at its output read 501 (typed in from an
    # ngspice run of that circuit); the formula must give 250, whatever the order of its arguments.
    from measure.loop import middlebrook
    assert middlebrook(501.0, 501.0) == pytest.approx(250.0)
    tv, ti = 455.9951 - 143.255j, 501.0 + 0.3141593j            # the same circuit at 50 MHz with 1 pF at the output
    assert middlebrook(tv, ti) == pytest.approx(243.98 - 38.3243j, rel=1e-4)
    assert middlebrook(ti, tv) == pytest.approx(middlebrook(tv, ti))
    # With a voltage injection alone (ti very large, an ideal current source side), T tends to tv
    assert middlebrook(100.0, 1e12) == pytest.approx(100.0, rel=1e-6)
    with pytest.raises(MeasureError):
        middlebrook(-1.0, -1.0)


def test_read_ac_pairs_and_printed(tmp_path):
    from measure.traces import read_printed, read_wrdata_ac
    path = write(tmp_path / "ac.dat", " frequency v(b) v(b) i(v1) i(v1)\n 1e3 1 -0.5 2 0.25\n 1e4 0.5 -1 1 0.5\n")
    data = read_wrdata_ac(path, ["v(b)", "i(v1)"])
    assert list(data["v(b)"]) == [1 - 0.5j, 0.5 - 1j]
    assert list(data["i(v1)"]) == [2 + 0.25j, 1 + 0.5j]
    with pytest.raises(MeasureError):
        read_wrdata_ac(path, ["v(c)"])
    text = write(tmp_path / "op.txt", "v(b) = 9.000000e-01\ni(v1) = -1.0e-03\n")
    assert read_printed(text, ["v(b)", "i(v1)"]) == {"v(b)": 0.9, "i(v1)": -1e-3}
    with pytest.raises(MeasureError):
        read_printed(text, ["v(c)"])
    with pytest.raises(MeasureError):
        read_printed(write(tmp_path / "bad.txt", "v(b) = x\n"), ["v(b)"])


def test_settle_initial_before_the_edge():
    # The step starts 2 ns before the marked start (a switch conducts before its gate's half-swing): read at start,
    # the step looks 40 % short and is refused; read before it, it is right.
    tau = 4e-9
    t, v = step_trace(tau, 0.185, t0=8e-9)
    with pytest.raises(MeasureError):
        settle_time(t, v, 10e-9, 150e-9, 0.9 + 0.185, 0.185)
    got = settle_time(t, v, 10e-9, 150e-9, 0.9 + 0.185, 0.185, before=7e-9)
    assert got == pytest.approx(tau * math.log(1000) - 2e-9, rel=5e-3)
    with pytest.raises(MeasureError):
        settle_time(t, v, 10e-9, 150e-9, 0.9 + 0.185, 0.185, before=11e-9)


# ---- the benches' post scripts and the ADC's samples -------------------------------------------------------------

import importlib.util                                        # noqa: E402
import os                                                     # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "measure")


def post(name):
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, "benches", f"{name}.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_table(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" " + " ".join(names) + "\n")
        np.savetxt(stream, table, fmt="%.12e")
    return path


def clock_wave(t, high_from=50e-9, high_to=97e-9, period=100e-9, edge=0.5e-9, vdd=1.8):
    """A clock that is high from high_from to high_to in every period, with linear edges of `edge`."""
    phase = t % period
    rise = np.clip((phase - high_from) / edge, 0, 1)
    fall = np.clip((high_to - phase) / edge, 0, 1)
    return vdd * np.minimum(rise, fall)


def adc_columns(t, vout, gain=-0.95, known=None, hold=3e-9, clock=None):
    """The plates of an ideal ADC model that holds gain x vout(fall) from `hold` after each fall of its clock."""
    clock = clock_wave(t) if clock is None else clock
    falls = crossings(t, clock, 0.9, rising=False)

    def held(signal):
        plates = np.zeros_like(t)
        for edge in falls:
            plates[(t >= edge + hold) & (t < edge + 40e-9)] = gain * np.interp(edge, t, signal)
        return plates

    known = 0.25 * np.sin(2 * np.pi * 1e5 * t) if known is None else known
    main, reference = held(vout), held(known)
    return {"time": t, "v(adcbp)": 0.9 + main / 2, "v(adcbn)": 0.9 - main / 2,
            "v(adcrbp)": 0.9 + reference / 2, "v(adcrbn)": 0.9 - reference / 2,
            "v(adcrefp)": 0.9 + known / 2, "v(adcrefn)": 0.9 - known / 2, "v(smp)": clock,
            "v(outp)": 0.9 + vout / 2, "v(outn)": 0.9 - vout / 2}


T_ADC = np.arange(0, 16.1e-6, 0.5e-9)


def test_adc_samples_known_gain_and_instants():
    from measure.traces import adc_samples
    vout = 0.2 * np.sin(2 * np.pi * 1e5 * T_ADC) + 0.01
    instants, x = adc_samples(adc_columns(T_ADC, vout) | {"scale": T_ADC})
    assert instants[:3] == pytest.approx([96.75e-9, 196.75e-9, 296.75e-9], abs=1e-12)
    assert x == pytest.approx(np.interp(instants, T_ADC, vout), abs=1e-9)
    # another gain in the model is divided out: the samples stay those of the output
    _, y = adc_samples(adc_columns(T_ADC, vout, gain=-0.85) | {"scale": T_ADC})
    assert y == pytest.approx(x, abs=1e-9)


@pytest.mark.parametrize("change, why", [
    ({"gain": 0.95}, "gain"),                       # reference wired with the other sign
    ({"gain": -0.4}, "gain"),                       # a gain of half: not the ADC model
    ({"known": np.zeros_like(T_ADC)}, "does not move"),
])
def test_adc_samples_refuse_a_broken_reference(change, why):
    from measure.traces import adc_samples
    vout = 0.2 * np.sin(2 * np.pi * 1e5 * T_ADC)
    with pytest.raises(MeasureError, match=why):
        adc_samples(adc_columns(T_ADC, vout, **change) | {"scale": T_ADC})


def test_adc_samples_refuse_a_reference_that_does_not_follow():
    from measure.traces import adc_samples
    data = adc_columns(T_ADC, 0.2 * np.sin(2 * np.pi * 1e5 * T_ADC)) | {"scale": T_ADC}
    data["v(adcrbp)"] = data["v(adcrbp)"] + 0.01 * np.sin(2 * np.pi * 3.3e5 * T_ADC)
    with pytest.raises(MeasureError, match="follow"):
        adc_samples(data)


def test_adc_samples_refuse_missing_nodes():
    from measure.traces import adc_samples
    data = adc_columns(T_ADC, 0.2 * np.sin(2 * np.pi * 1e5 * T_ADC)) | {"scale": T_ADC}
    del data["v(adcrbn)"]
    with pytest.raises(MeasureError, match="adcrbn"):
        adc_samples(data)


def test_adc_gain_fit_known():
    from measure.traces import adc_gain
    known = np.linspace(-0.25, 0.25, 20)
    assert adc_gain(-0.95 * known + 1e-3, known) == pytest.approx(-0.95, abs=1e-12)
    with pytest.raises(MeasureError):
        adc_gain(-0.95 * known[:5], known[:5])
    with pytest.raises(MeasureError):
        adc_gain(np.append(-0.95 * known[:-1], np.nan), known)


def test_adc_record_and_between():
    from measure.traces import adc_between, adc_record
    vout = 0.1 * np.sin(2 * np.pi * 1e5 * T_ADC)
    data = adc_columns(T_ADC, vout) | {"scale": T_ADC}
    instants, x = adc_record(data, 100)
    assert instants.size == 100 and instants[-1] == pytest.approx(15.99675e-6, abs=1e-12)
    inside = adc_between(data, 1.0e-6, 1.35e-6)
    assert inside == pytest.approx(np.interp([1.09675e-6, 1.19675e-6, 1.29675e-6], T_ADC, vout), abs=1e-9)
    with pytest.raises(MeasureError):
        adc_between(data, 1.0e-6, 1.05e-6)
    with pytest.raises(MeasureError):
        adc_record(data, 1000)


def test_held_between_known_and_empty():
    from measure.traces import held_between
    t = np.linspace(0, 1e-6, 100001)
    clock = np.where((t % 100e-9) < 50e-9, 1.8, 0.0)     # falls at 50, 150, ... ns
    ramp = t * 1e6
    assert held_between(t, ramp, clock, 0.9, 1e-9, 0.1e-6, 0.4e-6) == pytest.approx([0.151, 0.251, 0.351], abs=2e-5)
    assert held_between(t, -ramp, clock, 0.9, 2e-9, 0.1e-6, 0.2e-6) == pytest.approx([-0.152], abs=2e-5)
    with pytest.raises(MeasureError):
        held_between(t, ramp, clock, 0.9, 1e-9, 0.16e-6, 0.24e-6)


def tone_file(tmp_path, gain_db_value=-6.02, hd3=1e-3, fundamental=0.5):
    amplitude = fundamental * 10 ** (gain_db_value / 20)
    phase = 2 * np.pi * 1e5 * T_ADC
    vout = amplitude * (np.sin(phase) + hd3 * np.sin(3 * phase))
    columns = adc_columns(T_ADC, vout)
    columns["i(vdd)"] = np.full_like(T_ADC, -1e-3)
    return write_table(tmp_path / "adc.dat", columns), amplitude


def test_post_adc_tone_known(tmp_path):
    path, _ = tone_file(tmp_path, -6.02, 1e-3)
    found = post("post_adc").figures("tone", str(path))
    assert found["gain_100k_db"] == pytest.approx(-6.02, abs=1e-6)
    assert found["thd_db"] == pytest.approx(-60.0, abs=1e-3)
    assert found["gain_out_100k_db"] == pytest.approx(-6.02, abs=1e-3)
    assert found["thd_out_db"] == pytest.approx(-60.0, abs=0.05)
    assert found["adc_gain"] == pytest.approx(-0.95, abs=1e-9)
    assert found["adc_thd_db"] < -200
    assert found["power_mw"] == pytest.approx(1.8, rel=1e-9)


def test_post_adc_shorter_run(tmp_path):
    path, _ = tone_file(tmp_path, -6.1, 1e-3)
    found = post("post_adc").figures("tone", str(path), until=14.1e-6)
    assert found["gain_100k_db"] == pytest.approx(-6.1, abs=1e-6)


def test_post_adc_response_known(tmp_path):
    phase = 2 * np.pi * T_ADC
    vout = 0.05 * np.sin(1e5 * phase) + 0.02 * np.sin(5e5 * phase) + 0.001 * np.sin(2e6 * phase)
    found = post("post_adc").figures("response", str(write_table(tmp_path / "adc.dat", adc_columns(T_ADC, vout))))
    assert found["gain_100k_small_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-4)
    assert found["gain_500k_db"] == pytest.approx(20 * math.log10(0.2), abs=1e-4)
    assert found["atten_2m_db"] == pytest.approx(20 * math.log10(50), abs=1e-4)
    assert found["atten_out_2m_db"] == pytest.approx(20 * math.log10(50), abs=0.05)


def test_post_adc_refuses_garbled_and_missing(tmp_path):
    module = post("post_adc")
    with pytest.raises(MeasureError):
        module.figures("tone", str(tmp_path / "none.dat"))
    path, _ = tone_file(tmp_path)
    lines = open(path).read().split("\n")
    lines[500] = lines[500].replace("e", "x", 1)
    open(path, "w").write("\n".join(lines))
    with pytest.raises(MeasureError):
        module.figures("tone", str(path))
    with pytest.raises(MeasureError, match="column"):
        module.figures("tone", os.path.join(CASES, "adc_old_nodes.dat"))


def test_thd_refuses_fundamental_below_a_spur():
    k = np.arange(100)
    x = 0.25 * np.sin(2 * np.pi * 3 * k / 100) + 0.25 * 10 ** (-50 / 20) * np.sin(2 * np.pi * k / 100)
    with pytest.raises(MeasureError, match="below"):
        thd_db(x, FS, F0)
    # the same two tones with the fundamental the stronger are a THD of -50 dB
    y = 0.25 * np.sin(2 * np.pi * k / 100) + 0.25 * 10 ** (-50 / 20) * np.sin(2 * np.pi * 3 * k / 100)
    assert thd_db(y, FS, F0) == pytest.approx(-50.0, abs=1e-6)


def test_settle_refuses_nan_final():
    t, v = step_trace(4e-9, 0.185)
    with pytest.raises(MeasureError, match="finite"):
        settle_time(t, v, 10e-9, 150e-9, float("nan"), 0.185)
    v[100] = np.nan
    with pytest.raises(MeasureError, match="finite"):
        settle_time(t, v, 10e-9, 150e-9, 0.9 + 0.185, 0.185)


def test_settle_guard_is_one_percent():
    t, v = step_trace(4e-9, 0.185 * 1.008)
    assert settle_time(t, v, 10e-9, 150e-9, 0.9 + 0.185 * 1.008, 0.185) > 0
    t, v = step_trace(4e-9, 0.185 * 1.012)
    with pytest.raises(MeasureError, match="ratios"):
        settle_time(t, v, 10e-9, 150e-9, 0.9 + 0.185 * 1.012, 0.185)


# ---- integ: the step's initial value is read before ph1e falls ---------------------------------------------------

T_INTEG = np.arange(0, 7.7e-6, 0.05e-9)
PH1E_FALL, PH1_FALL, PH2_RISE, PH2E_FALL = 3.0485e-6, 3.0488e-6, 3.0518e-6, 3.0985e-6


def integ_columns(step=0.2705, kick=0.03, tau=4e-9):
    """A held V1 that ph1's fall kicks by `kick` (recovering in 1.5 ns), then steps by `step` when ph2 rises."""
    t = T_INTEG
    ph1e = clock_wave(t, 1.5e-9, 48.5e-9, edge=0.1e-9)
    ph2 = clock_wave(t, 51.75e-9, 98.5e-9, edge=0.1e-9)
    held = (t > 6.5517e-6) & (t < 7.6e-6)
    ph2 = np.where(held, 1.8, ph2)
    ph2e = ph2.copy()
    after_kick = np.clip(t - PH1_FALL, 0, None)
    v1 = -kick * np.exp(-after_kick / 1.5e-9) * (t > PH1_FALL)
    v1 = v1 + step * (1 - np.exp(-np.clip(t - PH2_RISE, 0, None) / tau)) * (t > PH2_RISE)
    v1 = np.where(t > 3.4e-6, step, v1)
    return {"time": t, "v(v1p)": 0.9 + v1 / 2, "v(v1n)": 0.9 - v1 / 2, "v(ph1e)": ph1e, "v(ph2)": ph2, "v(ph2e)": ph2e}


def test_post_integ_reads_before_the_kick(tmp_path):
    module = post("post_integ")
    expected = module.mapping(10e6, 500e3)["c4_c7"] / (1 + module.mapping(10e6, 500e3)["c4_c7"])
    found = module.figures(str(write_table(tmp_path / "integ.dat", integ_columns(step=expected))))
    assert found["step_err_pct"] == pytest.approx(0.0, abs=1e-3)
    assert found["settle_ns"] == pytest.approx(4 * math.log(1000), rel=2e-3)
    assert found["window_ns"] == pytest.approx(46.65, abs=0.01)
    # read 1 ns before ph2 rises, as before, the same trace is inside the kick and its step is more than 1 % off
    data = integ_columns(step=expected)
    v1 = data["v(v1p)"] - data["v(v1n)"]
    with pytest.raises(MeasureError, match="ratios"):
        settle_time(T_INTEG, v1, PH2_RISE, PH2E_FALL, expected, expected, before=PH2_RISE - 1e-9)


def test_post_integ_refuses_a_step_off_its_ratio(tmp_path):
    module = post("post_integ")
    a = module.mapping(10e6, 500e3)["c4_c7"]
    with pytest.raises(MeasureError, match="ratios"):
        module.figures(str(write_table(tmp_path / "integ.dat", integ_columns(step=1.015 * a / (1 + a)))))
    with pytest.raises(MeasureError, match="ratios"):
        module.figures(str(write_table(tmp_path / "integ.dat", integ_columns(step=-a / (1 + a)))))


def test_post_integ_refuses_missing_phase(tmp_path):
    module = post("post_integ")
    columns = integ_columns()
    del columns["v(ph1e)"]
    with pytest.raises(MeasureError, match="column"):
        module.figures(str(write_table(tmp_path / "integ.dat", columns)))
    columns = integ_columns()
    columns["v(ph1e)"] = np.zeros_like(T_INTEG)
    with pytest.raises(MeasureError, match="ph1e"):
        module.figures(str(write_table(tmp_path / "integ.dat", columns)))


# ---- start-up ----------------------------------------------------------------------------------------------------

def test_start_time_known_and_both_orders():
    from measure.settle import start_time
    t = np.linspace(0, 6e-6, 6001)
    fast = np.clip((t - 1.0e-6) / 0.2e-6, 0, 1) * 100e-6          # passes 50 uA at 1.1 us
    slow = np.clip((t - 1.0e-6) / 1.0e-6, 0, 1) * 10e-6            # passes 5 uA at 1.5 us
    one = start_time(t, {"a": (fast, 50e-6), "b": (slow, 5e-6)}, 1e-6)
    two = start_time(t, {"b": (slow, 5e-6), "a": (fast, 50e-6)}, 1e-6)
    assert one == pytest.approx(0.5e-6, abs=1e-12) and two == pytest.approx(one, abs=1e-15)
    assert start_time(t, {"a": (fast, 50e-6)}, 1e-6) == pytest.approx(0.1e-6, abs=1e-12)


def test_start_time_refuses_a_branch_that_falls_back():
    from measure.settle import start_time
    t = np.linspace(0, 6e-6, 6001)
    good = np.clip((t - 1.0e-6) / 0.2e-6, 0, 1) * 100e-6
    collapse = np.where(t < 4e-6, good, 1e-6)                       # started, then fell back
    with pytest.raises(MeasureError, match="fell back"):
        start_time(t, {"good": (good, 50e-6), "collapse": (collapse, 50e-6)}, 1e-6)
    with pytest.raises(MeasureError, match="fell back"):
        start_time(t, {"never": (np.zeros_like(t), 50e-6)}, 1e-6)
    with pytest.raises(MeasureError):
        start_time(t, {"nan": (np.full_like(t, np.nan), 50e-6)}, 1e-6)
    with pytest.raises(MeasureError):
        start_time(t, {}, 1e-6)


def test_start_time_averages_spikes():
    from measure.settle import start_time
    t = np.linspace(0, 3e-6, 30001)
    level = np.clip((t - 1.0e-6) / 0.2e-6, 0, 1) * 100e-6
    spiky = level + np.where((t % 100e-9) < 2e-9, -1e-3, 0.0) * (t > 2e-6)     # switching dips, 2 % of each period
    with pytest.raises(MeasureError):
        start_time(t, {"a": (spiky, 50e-6)}, 1e-6)                             # a dip at the very end
    assert start_time(t, {"a": (spiky, 50e-6)}, 1e-6, average=100e-9) == pytest.approx(0.15e-6, abs=2e-10)


# ---- loop: operating point, return-ratio signs, the least of two phases -----------------------------------------

LOOP_NODES = ["v(v1p)", "v(v1n)", "v(s1p)", "v(s1n)", "v(xi1.cmc)"]


def loop_folder(tmp_path, margins=(60.0, 80.0), op_offset=4e-3, flip_voltage=False):
    """Files of a loop run whose phases ph1, ph2 have return ratios with the given margins (integ2 alike)."""
    tmp_path.mkdir(parents=True, exist_ok=True)
    f = np.logspace(2, 10, 801)
    t = np.arange(0, 3e-6, 0.1e-9)
    ph1e = clock_wave(t, 1.5e-9, 48.5e-9, edge=0.1e-9)
    ph2e = clock_wave(t, 51.5e-9, 98.5e-9, edge=0.1e-9)
    levels = {"v(v1p)": 0.95, "v(v1n)": 0.85, "v(s1p)": 0.5, "v(s1n)": 0.5, "v(xi1.cmc)": 0.7}
    tran = {"time": t} | {name: np.full_like(t, value) for name, value in levels.items()}
    write_table(tmp_path / "loop_tran.dat", tran | {"v(ph1e)": ph1e, "v(ph2e)": ph2e})
    for phase, margin in zip(("ph1", "ph2"), margins):
        op = dict(levels, **{"v(v1p)": levels["v(v1p)"] + op_offset})
        op["v(ph1e)"], op["v(ph2e)"] = (1.8, 0.0) if phase == "ph1" else (0.0, 1.8)
        (tmp_path / f"loop_op_{phase}.txt").write_text("".join(f"{k} = {v:.9e}\n" for k, v in op.items()))
        # T = A0 / ((1 + s/p1)(1 + s/p2)) with p2 placed for the margin at a crossover near 100 MHz
        fu = 1e8
        p2 = fu / math.tan(math.radians(90.0 - margin))
        a0, p1 = 1e4, 1e3
        s = 1j * f
        ratio = a0 / ((1 + s / p1) * (1 + s / p2))
        ratio *= 1 / abs(a0 / ((1 + 1j * fu / p1) * (1 + 1j * fu / p2)))
        tv = ti = 2 * ratio + 1                          # middlebrook(tv, tv) = (tv - 1) / 2 = T
        iy = 1 / (1 + ti)
        sign = -1 if flip_voltage else 1
        for which in ("", "2"):
            n = which or "1"
            v = {"frequency": f}
            columns = {f"v(s{n}p)": -sign * tv / 2, f"v(s{n}n)": sign * tv / 2, f"v(g{n}p)": 0.5 + 0j, f"v(g{n}n)": -0.5 + 0j}
            write_ac(tmp_path / f"loop{which}_v_{phase}.dat", f, columns)
            write_ac(tmp_path / f"loop{which}_i_{phase}.dat", f, {f"i(vz{which}p)": -iy / 2, f"i(vz{which}n)": iy / 2})
    return str(tmp_path)


def write_ac(path, f, columns):
    names, table = ["frequency"], [f]
    for name, value in columns.items():
        value = np.broadcast_to(np.asarray(value, complex), f.shape)
        names += [name, name]
        table += [value.real, value.imag]
    with open(path, "w") as stream:
        stream.write(" " + " ".join(names) + "\n")
        np.savetxt(stream, np.column_stack(table), fmt="%.12e")


def test_post_loop_known_margins_both_orders(tmp_path):
    module = post("post_loop")
    found = module.figures(loop_folder(tmp_path / "a", (60.0, 80.0)))
    assert found["pm_ph1_deg"] == pytest.approx(60.0, abs=0.3)
    assert found["pm_ph2_deg"] == pytest.approx(80.0, abs=0.3)
    assert found["pm_deg"] == pytest.approx(60.0, abs=0.3)
    assert found["ugf_ph1_mhz"] == pytest.approx(100.0, rel=1e-2)
    assert found["op_err_mv"] == pytest.approx(4.0, abs=1e-3)
    other = module.figures(loop_folder(tmp_path / "b", (80.0, 60.0)))
    assert other["pm_deg"] == pytest.approx(60.0, abs=0.3) and other["pm_ph2_deg"] == pytest.approx(60.0, abs=0.3)


def test_post_loop_refuses_a_far_operating_point(tmp_path):
    with pytest.raises(MeasureError, match="operating point"):
        post("post_loop").figures(loop_folder(tmp_path, op_offset=12e-3))


def test_post_loop_refuses_a_flipped_probe_sign(tmp_path):
    with pytest.raises(MeasureError):
        post("post_loop").figures(loop_folder(tmp_path, flip_voltage=True))


def test_post_loop_refuses_a_phase_that_is_not_frozen(tmp_path):
    folder = loop_folder(tmp_path)
    text = open(os.path.join(folder, "loop_op_ph2.txt")).read().replace("v(ph2e) = 1.800000000e+00", "v(ph2e) = 0")
    open(os.path.join(folder, "loop_op_ph2.txt"), "w").write(text)
    with pytest.raises(MeasureError, match="ph2e is low"):
        post("post_loop").figures(folder)


def test_post_loop_refuses_missing_files(tmp_path):
    folder = loop_folder(tmp_path)
    os.remove(os.path.join(folder, "loop2_i_ph1.dat"))
    with pytest.raises(MeasureError):
        post("post_loop").figures(folder)


def startup_columns(collapse=False):
    t = np.arange(0, 4e-6, 1e-9)
    rise = lambda at, width: np.clip((t - at) / width, 0, 1)
    supply = -2e-3 * rise(1.0e-6, 0.4e-6)                      # passes 0.6 mA at 1.12 us
    ref = 13e-6 * rise(1.2e-6, 0.6e-6)                         # passes 4.3 uA at 1.398 us
    if collapse:
        ref = np.where(t > 3.0e-6, 1e-6, ref)
    cm = 0.9 - 0.9 * (1 - rise(1.0e-6, 0.5e-6))                # within 50 mV of vcm from 1.4722 us
    columns = {"time": t, "i(vdd)": supply, "i(vpbp)": 12e-6 * rise(1.0e-6, 0.2e-6),
               "i(vpbn)": 11e-6 * rise(1.0e-6, 0.3e-6), "i(vpref)": ref, "v(vcm)": np.full_like(t, 0.9)}
    for p, n in (("v(xdut.v1p)", "v(xdut.v1n)"), ("v(xdut.v2p)", "v(xdut.v2n)"), ("v(outp)", "v(outn)")):
        columns[p], columns[n] = cm + 0.1, cm - 0.1
    for name, level in (("v(xdut.vcmi)", 0.5), ("v(xdut.vtrimp)", 0.9), ("v(xdut.vtrimn)", 0.45)):
        columns[name] = level * rise(1.0e-6, 0.5e-6) + 0.02 * ((t % 100e-9) < 5e-9)   # DAC spikes every period
    return columns


def test_post_startup_known(tmp_path):
    found = post("post_startup").figures("supply", str(write_table(tmp_path / "startup.dat", startup_columns())))
    # averaged over one period, the vref ramp passes 4.3 uA 50 ns later than its own crossing
    assert found["start_us"] == pytest.approx(0.398 + 0.05, abs=2e-3)
    assert found["ipref_end_ua"] == pytest.approx(13.0, abs=1e-6)
    assert found["isupply_end_ua"] == pytest.approx(2000.0, abs=1e-6)
    assert found["cm_settle_us"] == pytest.approx(0.4722, abs=2e-3)
    assert found["refs_settle_us"] == pytest.approx(0.585, abs=3e-3)      # vtrimp, the steepest ramp


def test_post_startup_refuses_a_collapse_and_a_missing_branch(tmp_path):
    module = post("post_startup")
    with pytest.raises(MeasureError, match="fell back"):
        module.figures("supply", str(write_table(tmp_path / "startup.dat", startup_columns(collapse=True))))
    columns = startup_columns()
    del columns["i(vpbn)"]
    with pytest.raises(MeasureError, match="column"):
        module.figures("supply", str(write_table(tmp_path / "startup.dat", columns)))


def test_post_adc_on_another_clock(tmp_path):
    # the ADC on a clock that falls 3 ns after smp: its samples are read on that clock, the outputs on smp
    phase = 2 * np.pi * 1e5 * T_ADC
    vout = 0.25 * np.sin(phase)
    late = clock_wave(T_ADC, 53e-9, 100e-9)
    columns = adc_columns(T_ADC, vout, clock=late)
    reference = adc_columns(T_ADC, vout)
    for name in ("v(adcrbp)", "v(adcrbn)", "v(smp)"):
        columns[name] = reference[name]
    columns["v(adcclk)"] = late
    columns["i(vdd)"] = np.full_like(T_ADC, -1e-3)
    found = post("post_adc").figures("tone_clk", str(write_table(tmp_path / "adc.dat", columns)))
    assert found["gain_100k_db"] == pytest.approx(-6.0206, abs=1e-5)
    with pytest.raises(MeasureError, match="adcclk"):
        del columns["v(adcclk)"]
        post("post_adc").figures("tone_clk", str(write_table(tmp_path / "adc.dat", columns)))
