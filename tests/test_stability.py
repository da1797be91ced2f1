"""Tests of measure.stability and the stability bench's post script: known answers, both orders, bad input."""

import math
import os

import numpy as np
import pytest

from benches import post_stability
from measure import MeasureError
from measure.stability import (greatest, kick_overshoot, least, operating_point_error, recovery_periods,
                               step_overshoot)
from measure.traces import read_printed, read_wrdata

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "stability")


def second_order(zeta, f0=50e6, start=10e-9, stop=300e-9, points=6001):
    """Time, unit-step response and impulse response (peak-normalised) of a two-pole loop, from `start`."""
    t = np.linspace(0.0, stop, points)
    w0 = 2 * np.pi * f0
    sigma, wd = zeta * w0, w0 * math.sqrt(1 - zeta ** 2)
    x = np.clip(t - start, 0.0, None)
    step = 1 - np.exp(-sigma * x) * (np.cos(wd * x) + sigma / wd * np.sin(wd * x))
    kick = np.exp(-sigma * x) * np.sin(wd * x)
    return t, step, kick / kick.max()


def textbook_overshoot(zeta):
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


# least and greatest

def test_least_and_greatest_in_both_orders():
    assert least({"pm2": 61.0, "pm3": 75.5}) == ("pm2", 61.0)
    assert least({"pm3": 75.5, "pm2": 61.0}) == ("pm2", 61.0)
    assert greatest({"a": 2.5, "b": 9.0}) == ("b", 9.0)
    assert greatest({"b": 9.0, "a": 2.5}) == ("b", 9.0)


@pytest.mark.parametrize("figures", [{}, {"a": 1.0, "b": float("nan")}, {"a": None}, {"a": "60"}])
def test_least_refuses_missing_or_garbled(figures):
    with pytest.raises(MeasureError):
        least(figures)
    with pytest.raises(MeasureError):
        greatest(figures)


# step overshoot

@pytest.mark.parametrize("zeta", [0.3, 0.5, 0.7])
def test_step_overshoot_known_answer(zeta):
    t, step, _ = second_order(zeta)
    assert step_overshoot(t, 0.9 + 0.01 * step, 10e-9, 290e-9) == pytest.approx(textbook_overshoot(zeta), abs=0.1)


def test_step_overshoot_sign_and_size_do_not_matter():
    t, step, _ = second_order(0.5)
    up = step_overshoot(t, 0.02 * step, 10e-9, 290e-9)
    down = step_overshoot(t, -0.005 * step, 10e-9, 290e-9)
    assert up == pytest.approx(16.3, abs=0.1)
    assert down == pytest.approx(up, abs=1e-6)


def test_step_overshoot_ignores_a_wrong_way_start():
    # feedthrough: the output first jumps against the step, then settles from below with no overshoot
    t = np.linspace(0, 100e-9, 2001)
    x = np.clip(t - 10e-9, 0, None)
    v = np.where(t > 10e-9, 0.01 * (1 - 2.0 * np.exp(-x / 3e-9)), 0.0)
    assert step_overshoot(t, v, 10e-9, 100e-9) == pytest.approx(0.0, abs=1e-6)


def test_step_overshoot_refuses():
    t, step, _ = second_order(0.5)
    with pytest.raises(MeasureError, match="no step"):
        step_overshoot(t, np.full_like(t, 0.9), 10e-9, 290e-9)              # flat
    with pytest.raises(MeasureError, match="settled"):
        step_overshoot(t, 0.01 * t / t[-1], 10e-9, 290e-9)                   # still ramping
    with pytest.raises(MeasureError, match="outside"):
        step_overshoot(t, 0.01 * step, 10e-9, 400e-9)                        # window past the trace
    bad = 0.01 * step
    bad[100] = np.nan
    with pytest.raises(MeasureError, match="finite"):
        step_overshoot(t, bad, 10e-9, 290e-9)
    with pytest.raises(MeasureError, match="rise"):
        step_overshoot(t[::-1], 0.01 * step, 10e-9, 290e-9)


# kick overshoot

@pytest.mark.parametrize("zeta", [0.3, 0.5, 0.7])
def test_kick_overshoot_known_answer(zeta):
    t, _, kick = second_order(zeta)
    assert kick_overshoot(t, 0.45 + 0.008 * kick, 10e-9, 290e-9) == pytest.approx(textbook_overshoot(zeta), abs=0.1)


def test_kick_overshoot_either_sign_and_no_ringing():
    t, _, kick = second_order(0.5)
    assert kick_overshoot(t, -0.008 * kick, 10e-9, 290e-9) == pytest.approx(16.3, abs=0.1)
    x = np.clip(t - 10e-9, 0, None)
    first_order = np.where(t > 10e-9, 0.008 * np.exp(-x / 5e-9), 0.0)
    assert kick_overshoot(t, first_order, 10e-9, 290e-9) == pytest.approx(0.0, abs=1e-6)


def test_kick_overshoot_from_a_case_file():
    data = read_wrdata(os.path.join(CASES, "kick.dat"), ["v(node)", "v(src)"])
    assert kick_overshoot(data["scale"], data["v(node)"], 1e-9, 13e-9, floor=1e-3) == pytest.approx(5.0, abs=1e-9)
    assert post_stability.edge(data, "v(src)") == pytest.approx(1.5e-9)


def test_kick_overshoot_refuses():
    t, _, kick = second_order(0.5)
    with pytest.raises(MeasureError, match="no kick"):
        kick_overshoot(t, 1e-6 * kick, 10e-9, 290e-9)
    x = np.clip(t - 10e-9, 0, None)
    slow = np.where(t > 10e-9, 0.008 * np.exp(-x / 1e-6), 0.0)
    with pytest.raises(MeasureError, match="still"):
        kick_overshoot(t, slow, 10e-9, 290e-9)
    with pytest.raises(MeasureError, match="points"):
        kick_overshoot(t, kick, 10e-9, 10.1e-9)
    with pytest.raises(MeasureError):
        read_wrdata(os.path.join(CASES, "kick_garbled.dat"), ["v(node)", "v(src)"])


# common-mode recovery

def test_recovery_periods_known_answer():
    # an error that falls to a third each period reaches 5 % after ln 20 / ln 3 = 2.727 periods
    times = 100e-9 * np.arange(8)
    errors = -0.0135 * (1 / 3) ** np.arange(8)
    assert recovery_periods(times, errors, 100e-9, 0.05) == pytest.approx(math.log(20) / math.log(3), abs=1e-9)
    # a factor of 2 in the rate halves the count's log
    halved = -0.0135 * (1 / 9) ** np.arange(8)
    assert recovery_periods(times, halved, 100e-9, 0.05) == pytest.approx(math.log(20) / math.log(9), abs=1e-9)


def test_recovery_periods_takes_the_largest_error_in_either_order():
    times = 100e-9 * np.arange(6)
    first_small = [0.5e-3, 1.0e-3, 0.3e-3, 0.1e-3, 0.02e-3, 0.01e-3]
    first_large = [1.0e-3, 0.5e-3, 0.3e-3, 0.1e-3, 0.02e-3, 0.01e-3]
    for errors in (first_small, first_large):
        # the band is 5 % of 1 mV: crossed between the samples of 0.1 mV and 0.02 mV
        expected = 3 + math.log(0.1 / 0.05) / math.log(0.1 / 0.02)
        assert recovery_periods(times, errors, 100e-9, 0.05) == pytest.approx(expected, abs=1e-9)


def test_recovery_periods_refuses():
    times = 100e-9 * np.arange(5)
    with pytest.raises(MeasureError, match="still"):
        recovery_periods(times, [1e-2, 8e-3, 6e-3, 4e-3, 2e-3], 100e-9, 0.05)     # never recovers
    with pytest.raises(MeasureError, match="no step"):
        recovery_periods(times, [1e-6] * 5, 100e-9, 0.05)
    with pytest.raises(MeasureError, match="rising"):
        recovery_periods(times[::-1], [1e-2, 1e-3, 1e-4, 1e-5, 1e-6], 100e-9, 0.05)
    with pytest.raises(MeasureError, match="three"):
        recovery_periods(times[:2], [1e-2, 1e-4], 100e-9, 0.05)
    with pytest.raises(MeasureError, match="fraction"):
        recovery_periods(times, [1e-2, 1e-3, 1e-4, 1e-5, 1e-6], 100e-9, 1.5)


# operating points

def test_operating_point_error_known_answer_in_both_orders():
    op = read_printed(os.path.join(CASES, "op_ph1.txt"), ["v(v1p)", "v(v1n)"])
    assert operating_point_error(op, {"v(v1p)": 0.9031, "v(v1n)": 0.8991}, ["v(v1p)", "v(v1n)"]) == \
        pytest.approx(3.0e-3)
    assert operating_point_error(op, {"v(v1p)": 0.9002, "v(v1n)": 0.8940}, ["v(v1p)", "v(v1n)"]) == \
        pytest.approx(5.0e-3)


def test_operating_point_error_refuses():
    with pytest.raises(MeasureError, match="both"):
        operating_point_error({"v(a)": 0.5}, {"v(b)": 0.5}, ["v(a)"])
    with pytest.raises(MeasureError, match="both"):
        operating_point_error({}, {}, [])
    with pytest.raises(MeasureError):
        read_printed(os.path.join(CASES, "op_garbled.txt"), ["v(v1p)", "v(v1n)"])
    with pytest.raises(MeasureError):
        read_printed(os.path.join(CASES, "op_short.txt"), ["v(v1p)", "v(v1n)"])


# the post script

def clocked(times, phases=True):
    """A clocked run of 10 MHz with its early phases and a step source at 0.52 us."""
    t = np.arange(0.0, 1.2e-6, 0.5e-9)
    within = np.mod(t, 100e-9)
    data = {"scale": t,
            "v(ph1e)": np.where((within > 2e-9) & (within < 48e-9), 1.8, 0.0) if phases else np.zeros_like(t),
            "v(ph2e)": np.where((within > 52e-9) & (within < 98e-9), 1.8, 0.0),
            "v(kc_s)": np.where(t > 520e-9, 0.1, 0.0)}
    return data


def test_post_edge_and_phase_ends():
    data = clocked(None)
    assert post_stability.edge(data, "v(kc_s)") == pytest.approx(520.25e-9, abs=0.3e-9)
    ends = post_stability.phase_ends(data, "ph1", 0.5e-6)
    assert ends[0] == pytest.approx(548e-9 - 0.3e-9, abs=0.3e-9)
    assert np.allclose(np.diff(ends), 100e-9)


def test_post_edge_refuses_no_step_and_two_steps():
    data = clocked(None)
    data["v(kc_s)"] = np.zeros_like(data["scale"])
    with pytest.raises(MeasureError, match="never"):
        post_stability.edge(data, "v(kc_s)")
    t = data["scale"]
    data["v(kc_s)"] = np.where((t > 300e-9) & (t < 600e-9), 0.1, 0.0) + np.where(t > 900e-9, 0.1, 0.0)
    with pytest.raises(MeasureError, match="2 times"):
        post_stability.edge(data, "v(kc_s)")


def test_post_cm_recovery_known_answer():
    data = clocked(None)
    t = data["scale"]
    # integ2's output common mode falls 13 mV at the step and recovers by a third each period, 1 and 3 by a ninth
    since = np.clip(t - 520e-9, 0, None)
    for k, rate in (("1", 1 / 9), ("2", 1 / 3), ("3", 1 / 9)):
        cm = 0.9 - np.where(t > 520e-9, 0.013 * rate ** (since / 100e-9), 0.0)
        data[f"v(v{k}p)"], data[f"v(v{k}n)"] = cm + 0.01, cm - 0.01
    found = post_stability.cm_recovery(data)
    assert found["cm2_recover_periods"] == pytest.approx(math.log(20) / math.log(3), abs=0.01)
    assert found["cm2_recover10_periods"] == pytest.approx(math.log(10) / math.log(3), abs=0.01)
    assert found["cm1_recover_periods"] == pytest.approx(math.log(20) / math.log(9), abs=0.01)
    assert found["cm_recover_periods"] == found["cm2_recover_periods"]
    assert found["cm_recover10_periods"] == found["cm2_recover10_periods"]


def test_post_figures_refuse_a_missing_run(tmp_path):
    with pytest.raises(MeasureError):
        post_stability.figures(str(tmp_path))
