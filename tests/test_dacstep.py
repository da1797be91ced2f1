"""benches/post_dacstep.py: each code's level read 4.5 us after its step, the steps and range ends with their signs,
and a short or missing run."""

import importlib.util
import os

import numpy as np
import pytest

from measure import MeasureError
from tests import synthetic_adc

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
T = np.arange(0, 26.7e-6, 0.5e-9)
# the deck's code sequence: (code, from), and the output level that each code holds in the test (V, differential)
STEPS = [("31", 0.0), ("32", 5.5e-6), ("33", 10.8e-6), ("0", 16.1e-6), ("63", 21.4e-6)]
LEVELS = {"31": 1.3e-3, "32": 0.2e-3, "33": -1.0e-3, "0": 42.2e-3, "63": -40.8e-3}


def post_dacstep():
    spec = importlib.util.spec_from_file_location("post_dacstep", os.path.join(ROOT, "benches", "post_dacstep.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def output(t=T, ringing=3e-6, levels=None):
    """Each code's level, with 10 mV more over the first `ringing` after each step, as a filter still settling."""
    levels = LEVELS if levels is None else levels
    vout = np.zeros_like(t)
    for (code, start), (_, stop) in zip(STEPS, STEPS[1:] + [("", np.inf)]):
        inside = (t >= start) & (t < stop)
        vout[inside] = levels[code] + 10e-3 * (t[inside] < start + ringing)
    return vout


def test_known_steps_and_range(tmp_path):
    path = synthetic_adc.adc_file(tmp_path / "adc.dat", output(), T, period=100e-9)
    found = post_dacstep().figures(path)
    # unequal steps, so that a swap of 31 and 33 or of the two ends shows
    assert found["dac_step_lo_mv"] == pytest.approx(1.1, abs=1e-6)
    assert found["dac_step_hi_mv"] == pytest.approx(1.2, abs=1e-6)
    assert found["dac_range_lo_mv"] == pytest.approx(42.0, abs=1e-6)
    assert found["dac_range_hi_mv"] == pytest.approx(41.0, abs=1e-6)
    assert found["offset_mv"] == pytest.approx(0.2, abs=1e-6)


def test_steps_keep_their_signs(tmp_path):
    levels = dict(LEVELS, **{"31": -1.0e-3, "33": 1.5e-3})
    path = synthetic_adc.adc_file(tmp_path / "adc.dat", output(levels=levels), T, period=100e-9)
    found = post_dacstep().figures(path)
    assert found["dac_step_lo_mv"] == pytest.approx(-1.2, abs=1e-6)
    assert found["dac_step_hi_mv"] == pytest.approx(-1.3, abs=1e-6)


def test_reads_after_the_ringing(tmp_path):
    # 10 mV of ringing for 4.2 us after each step: a window that began within 4.2 us of its step would see it
    path = synthetic_adc.adc_file(tmp_path / "adc.dat", output(ringing=4.2e-6), T, period=100e-9)
    found = post_dacstep().figures(path)
    assert found["dac_range_hi_mv"] == pytest.approx(41.0, abs=1e-6)
    assert found["dac_step_hi_mv"] == pytest.approx(1.2, abs=1e-6)


def test_refuses_a_short_run(tmp_path):
    t = np.arange(0, 16.5e-6, 0.5e-9)
    path = synthetic_adc.adc_file(tmp_path / "adc.dat", output(t), t, period=100e-9)
    with pytest.raises(MeasureError, match="samples"):
        post_dacstep().figures(path)


def test_refuses_a_garbled_file(tmp_path):
    path = synthetic_adc.adc_file(tmp_path / "adc.dat", output(), T, period=100e-9)
    lines = open(path).read().splitlines()
    lines[20000] = lines[20000].replace("e", "x", 1)
    open(path, "w").write("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        post_dacstep().figures(path)


def test_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        post_dacstep().figures(str(tmp_path / "none.dat"))
