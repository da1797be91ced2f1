"""Tests of the trim bench's measurements (measure/trim.py) and of the model search."""

import os

import numpy as np
import pytest

from measure import MeasureError
from measure.traces import read_wrdata
from measure.trim import carry_steps, decisions, integrated_noise, model_trim, threshold, window_levels

CASES = os.path.join(os.path.dirname(__file__), "cases", "trim")
PROGRAM = os.path.join(os.path.dirname(__file__), "..", "build", "rtl", "trim_model_tb.vvp")


def ramp():
    data = read_wrdata(os.path.join(CASES, "ramp_straight.dat"), ["v(cmp_out)", "v(cclk)", "v(vin)"])
    return decisions(data["scale"], data["v(cmp_out)"], data["v(cclk)"], data["v(vin)"])


def test_threshold_of_a_known_ramp():
    # the case decides high from 1.2 mV on (threshold 1.1 mV, steps of 0.4 mV): half a step below, 1.0 mV
    times, vin, high = ramp()
    assert times.size == 19
    assert threshold(vin, high, rising=True) == pytest.approx(1.0e-3, abs=1e-9)


def test_threshold_of_the_crossed_state_reads_the_other_edge():
    times, vin, high = ramp()
    assert threshold(vin, ~high, rising=False) == pytest.approx(1.0e-3, abs=1e-9)
    with pytest.raises(MeasureError):
        threshold(vin, high, rising=False)


def test_threshold_refuses_a_ramp_that_never_crosses_or_falls():
    times, vin, high = ramp()
    with pytest.raises(MeasureError):
        threshold(vin, np.ones_like(high), rising=True)
    with pytest.raises(MeasureError):
        threshold(vin[::-1], high[::-1], rising=True)


def test_decisions_refuse_a_dead_strobe():
    data = read_wrdata(os.path.join(CASES, "ramp_straight.dat"), ["v(cmp_out)", "v(cclk)", "v(vin)"])
    with pytest.raises(MeasureError):
        decisions(data["scale"], data["v(cmp_out)"], 0 * data["v(cclk)"], data["v(vin)"])


def test_window_levels_known_answer():
    instants = np.arange(0, 2e-6, 100e-9) + 50e-9
    samples = np.where(instants < 1e-6, 3e-3, -2e-3)
    levels = window_levels(instants, samples, {"a": (0.2e-6, 0.9e-6), "b": (1.2e-6, 1.9e-6)})
    assert levels["a"] == pytest.approx(3.0) and levels["b"] == pytest.approx(-2.0)
    with pytest.raises(MeasureError):
        window_levels(instants, samples, {"a": (0.2e-6, 0.4e-6)})
    with pytest.raises(MeasureError):
        window_levels(instants, samples[:-1], {"a": (0.2e-6, 0.9e-6)})
    with pytest.raises(MeasureError):
        window_levels(instants, samples * np.nan, {"a": (0.2e-6, 0.9e-6)})


def test_integrated_noise_of_a_flat_density():
    data = read_wrdata(os.path.join(CASES, "noise_flat.dat"), ["inoise_spectrum"])
    # 10 nV/sqrt(Hz) from 1 kHz to 0.5 GHz: 10e-9 x sqrt(0.5e9 - 1e3) = 0.2236 mV
    rms = integrated_noise(data["scale"], data["inoise_spectrum"], 0.5e9)
    assert rms == pytest.approx(2.2360e-4, rel=1e-3)
    assert integrated_noise(data["scale"], data["inoise_spectrum"], 0.125e9) == pytest.approx(rms / 2, rel=1e-3)


def test_integrated_noise_refuses_garbled_spectra():
    data = read_wrdata(os.path.join(CASES, "noise_flat.dat"), ["inoise_spectrum"])
    f, d = data["scale"], data["inoise_spectrum"]
    with pytest.raises(MeasureError):
        integrated_noise(f, d, 5e9)
    with pytest.raises(MeasureError):
        integrated_noise(f, -d, 1e8)
    with pytest.raises(MeasureError):
        integrated_noise(f[:3], d[:3], 1e4)


def test_model_trim_follows_the_offset_and_cancels_the_comparator():
    # the search keeps the last code whose output is still above the comparator's threshold: 4.2 mV at 1.37 mV a
    # code is 3.07 codes, so 35; -4.2 mV is -3.07 codes, so 28. A comparator offset of 3 mV in both swap states
    # (referred to its inputs) moves the two searches in opposite directions, and their mean stays put.
    assert model_trim(PROGRAM, 4.2, 4.2, 1.37, 0.0, 0.0, 0.0, 1) == 35
    assert model_trim(PROGRAM, -4.2, -4.2, 1.37, 0.0, 0.0, 0.0, 1) == 28
    assert model_trim(PROGRAM, 4.2, 4.2, 1.37, 3.0, 3.0, 0.0, 1) == 35
    assert model_trim(PROGRAM, 4.2, 4.2, 1.37, -3.0, -3.0, 0.0, 1) == 35


def test_model_trim_refuses_a_bad_lsb():
    with pytest.raises(MeasureError):
        model_trim(PROGRAM, 1.0, 1.0, -1.37, 0.0, 0.0, 0.1, 1)



def binary_charges(lsb=1.4, error=None):
    """Charges of an ideal offset-binary DAC (code 32 = 0), with optional weight errors {bit: LSBs}."""
    error = error or {}
    weights = [lsb * ((1 << bit) + error.get(bit, 0.0)) for bit in range(6)]
    return {code: -32 * lsb + sum(weights[bit] for bit in range(6) if (code >> bit) & 1) for code in range(64)}


def test_carry_steps_of_an_ideal_array():
    lsb, steps, least = carry_steps(binary_charges())
    assert lsb == pytest.approx(1.4) and least == pytest.approx(1.0) and steps[32] == pytest.approx(1.0)


def test_carry_steps_find_the_least_step_in_both_orders():
    # bit 5 short by 0.6 LSB: the step 31 -> 32 is 0.4 ideal LSBs; bit 4 short: the steps at 16 and 48 are
    charges = binary_charges(error={5: -0.6})
    lsb, steps, least = carry_steps(charges)
    assert least == pytest.approx(0.4 * 1.4 / lsb) and steps[16] == pytest.approx(1.4 / lsb)
    lsb, steps, least = carry_steps(binary_charges(error={4: -0.6}))
    assert least == pytest.approx(0.4 * 1.4 / lsb) and steps[32] > 1.0
    assert steps[16] == pytest.approx(least) and steps[48] == pytest.approx(least)


def test_carry_steps_refuse_missing_or_dead_arrays():
    charges = binary_charges()
    del charges[31]
    with pytest.raises(MeasureError):
        carry_steps(charges)
    with pytest.raises(MeasureError):
        carry_steps({code: 0.0 for code in range(64)})
    charges = binary_charges()
    charges[47] = float("nan")
    with pytest.raises(MeasureError):
        carry_steps(charges)
