"""Tests of what the datasheet's plot scripts compute: ideal curve, corner gains, spectrum and trim pairs."""

import os

import numpy as np
import pytest

from measure import MeasureError
from tools.plot_response import corner_gains, ideal_db
from tools.plot_response import plot as plot_response
from tools.plot_spectrum import FLOOR_DBC, spectrum_dbc
from tools.plot_trim import offsets
from tools.plot_trim import plot as plot_trim

CASES = os.path.join(os.path.dirname(__file__), "cases", "plots")


# ideal curve

def test_ideal_curve_known_points():
    # the ladder's -6.017 dB, the prefilter's droop and C4's loading of it (about -0.1 dB) at 100 kHz; at 2 MHz the
    # ladder's 34.28 dB of attenuation and about 2 dB more from the prefilter's pole near 2.8 MHz
    low, high = ideal_db([100e3, 2e6])
    assert low == pytest.approx(-6.12, abs=0.03)
    assert high == pytest.approx(-42.3, abs=0.5)


def test_ideal_curve_falls_through_the_corner():
    values = ideal_db([10e3, 500e3, 1e6, 4e6])
    assert np.all(np.diff(values) < 0)


# corner gains

def test_corner_gains_known_answer():
    found = corner_gains(os.path.join(CASES, "run"))
    assert list(found) == ["tt", "ss_hot", "ss_cold", "ff_cold"]
    assert found["tt"] == [-6.1, -9.0, -42.5]
    assert found["ff_cold"] == [-6.0, -8.8, -41.5]


def test_corner_gains_refuse_a_missing_corner_or_figure():
    with pytest.raises(MeasureError):
        corner_gains(os.path.join(CASES, "run"), ["tt", "ff_hot"])
    with pytest.raises(MeasureError):
        corner_gains(os.path.join(CASES, "garbled"), ["tt"])


def test_response_plot_is_written(tmp_path):
    out = tmp_path / "response.png"
    plot_response(os.path.join(CASES, "run"), out)
    assert out.stat().st_size > 1000


# spectrum

def record(harmonic_dbc=-60.0, order=3, n=100, fs=10e6, f=100e3, amplitude=0.25):
    t = np.arange(n) / fs
    return (0.003 + amplitude * np.sin(2 * np.pi * f * t)
            - amplitude * 10 ** (harmonic_dbc / 20) * np.cos(2 * np.pi * order * f * t))


def test_spectrum_known_answer():
    freq, level = spectrum_dbc(record(), 10e6, 100e3)
    assert freq.size == 51 and freq[1] == pytest.approx(100e3)
    assert level[1] == pytest.approx(0.0, abs=1e-9)
    assert level[3] == pytest.approx(-60.0, abs=1e-6)
    assert level[2] == FLOOR_DBC and level[0] == FLOOR_DBC


def test_spectrum_places_the_harmonic_in_its_bin():
    _, level = spectrum_dbc(record(-40.0, order=2), 10e6, 100e3)
    assert level[2] == pytest.approx(-40.0, abs=1e-6)
    assert level[3] == FLOOR_DBC


def test_spectrum_refuses_an_incoherent_flat_or_garbled_record():
    with pytest.raises(MeasureError):
        spectrum_dbc(record(), 10e6, 130e3)
    with pytest.raises(MeasureError):
        spectrum_dbc(np.zeros(100), 10e6, 100e3)
    x = record()
    x[7] = np.nan
    with pytest.raises(MeasureError):
        spectrum_dbc(x, 10e6, 100e3)


# trim pairs

def test_offsets_pair_the_samples_in_order():
    found = offsets(os.path.join(CASES, "run", "spec", "values.csv"))
    assert found == [(1, 3.0, 0.25), (2, -1.25, -0.5), (10, -4.0, 1.5)]


@pytest.mark.parametrize("name", ["unpaired.csv", "garbled.csv", "no_sample.csv", "twice.csv", "absent.csv"])
def test_offsets_refuse(name):
    with pytest.raises(MeasureError):
        offsets(os.path.join(CASES, name))


def test_trim_plot_is_written(tmp_path):
    out = tmp_path / "trim.png"
    plot_trim(os.path.join(CASES, "run"), out)
    assert out.stat().st_size > 1000
