"""The clk20 mode of benches/post_adc.py: known answers at a 20 MHz clock, the sign of the attenuation, the record's
length and clock, and bad input."""

import importlib.util
import math
import os

import numpy as np
import pytest

from measure import MeasureError
from tests import synthetic_adc

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "clk20")
T = np.arange(0, 7.2e-6, 0.5e-9)
RECORD_FROM = 7.2e-6 - 100 * 50e-9     # the last 100 periods of a 20 MHz clock


def adc_file(path, vout, t=T, **options):
    return synthetic_adc.adc_file(path, vout, t, **options)


def post_adc():
    spec = importlib.util.spec_from_file_location("post_adc", os.path.join(ROOT, "benches", "post_adc.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def three_tones(a200, a1m, a4m, t=T):
    phase = 2 * np.pi * t
    return a200 * np.sin(2e5 * phase + 0.4) + a1m * np.sin(1e6 * phase + 1.1) + a4m * np.sin(4e6 * phase + 2.0)


def test_known_gains_and_attenuation(tmp_path):
    # more of the 200 kHz tone before the record: the figures must come from the last 100 samples only
    early = np.where(T < RECORD_FROM - 25e-9, 0.03 * np.sin(2 * np.pi * 2e5 * T + 0.4), 0.0)
    found = post_adc().figures("clk20", adc_file(tmp_path / "adc.dat", three_tones(0.05, 0.0354, 0.0005) + early))
    assert found["gain_200k_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-4)
    assert found["gain_1m_db"] == pytest.approx(20 * math.log10(0.354), abs=1e-4)
    assert found["atten_4m_db"] == pytest.approx(40.0, abs=1e-3)
    assert found["gain_out_200k_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-3)
    assert found["atten_out_4m_db"] == pytest.approx(40.0, abs=0.01)
    assert found["adc_gain"] == pytest.approx(-0.95, abs=1e-9)
    assert "adc_thd_db" not in found


def test_attenuation_keeps_its_sign(tmp_path):
    found = post_adc().figures("clk20", adc_file(tmp_path / "adc.dat", three_tones(0.0005, 0.01, 0.05)))
    assert found["atten_4m_db"] == pytest.approx(-40.0, abs=1e-3)
    assert found["gain_200k_db"] == pytest.approx(20 * math.log10(0.005), abs=1e-4)


@pytest.mark.parametrize("hold", [(3e-9, 6.3e-9), (5.7e-9, 20e-9)])
def test_refuses_plates_that_move_near_the_read(tmp_path, hold):
    # a reset that starts 0.3 ns after the read, or top plates that reach vcm 0.3 ns before it
    path = adc_file(tmp_path / "adc.dat", three_tones(0.05, 0.0354, 0.0005), hold=hold)
    with pytest.raises(MeasureError, match="move"):
        post_adc().figures("clk20", path)


def test_other_modes_keep_their_read(tmp_path):
    # the 10 MHz modes read at 6 ns too: with plates that hold only until 5.6 ns they have no ADC gain
    t = np.arange(0, 16.1e-6, 0.5e-9)
    path = adc_file(tmp_path / "adc.dat", 0.05 * np.sin(2 * np.pi * 1e5 * t), period=100e-9, t=t,
                    hold=(3e-9, 5.6e-9))
    with pytest.raises(MeasureError):
        post_adc().figures("response", path)
    path = adc_file(tmp_path / "adc.dat", 0.05 * np.sin(2 * np.pi * 1e5 * t) + 0.001 * np.sin(2 * np.pi * 2e6 * t),
                    period=100e-9, t=t, hold=(3e-9, 20e-9))
    found = post_adc().figures("response", path)
    assert found["gain_100k_small_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-3)
    assert "adc_thd_db" in found


def test_refuses_another_clock(tmp_path):
    t = np.arange(0, 12.2e-6, 0.5e-9)
    path = adc_file(tmp_path / "adc.dat", three_tones(0.05, 0.0354, 0.0005, t), period=100e-9, t=t)
    with pytest.raises(MeasureError, match="20 MHz"):
        post_adc().figures("clk20", path)


def test_refuses_a_short_run(tmp_path):
    path = adc_file(tmp_path / "adc.dat", three_tones(0.05, 0.0354, 0.0005))
    with pytest.raises(MeasureError, match="100 wanted"):
        post_adc().figures("clk20", path, until=4.5e-6)


@pytest.mark.parametrize("name, why", [
    ("garbled.dat", "numbers"),
    ("no_reference.dat", "column"),
    ("none.dat", "can't read"),
])
def test_refuses_garbled_and_missing(name, why):
    with pytest.raises(MeasureError, match=why):
        post_adc().figures("clk20", os.path.join(CASES, name))


def test_main_prints_and_refuses_an_unknown_mode(tmp_path, monkeypatch, capsys):
    adc_file(tmp_path / "adc.dat", three_tones(0.05, 0.0354, 0.0005))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    module = post_adc()
    assert module.main(["post_adc.py", "clk20"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["atten_4m_db"]) == pytest.approx(40.0, abs=1e-3)
    assert module.main(["post_adc.py", "clk10"]) == 2
