"""The LDI mapping against the figures that the difference equations give (architecture, 'The mapping')."""

import numpy as np
import pytest

from model.ladder import db, mapping, response


def test_ratios():
    r = mapping(10e6, 500e3)
    assert r["s0"] == pytest.approx(3.19623, abs=1e-5)
    assert r["c1p"] == pytest.approx(0.84357, abs=1e-5)
    for key in ("c4_c7", "c5_c7", "c6_c7", "c11_c13", "c12_c13"):
        assert r[key] == pytest.approx(0.370889, abs=1e-6)
    assert r["c8_c10"] == pytest.approx(0.156434, abs=1e-6) == r["c9_c10"]


def test_response_figures():
    r = mapping(10e6, 500e3)
    v3 = response([100e3, 500e3, 2e6], 10e6, r)[2]
    assert db(v3[0]) == pytest.approx(-6.017, abs=1e-3)
    assert db(v3[1]) == pytest.approx(-8.870, abs=1e-3)
    assert db(v3[0]) - db(v3[2]) == pytest.approx(34.28, abs=1e-2)
    assert np.real(response([1.0], 10e6, r)[2][0]) == pytest.approx(-0.5, abs=1e-6)   # inverting, half at DC


def test_half_delay_correction_sign():
    r = mapping(10e6, 500e3)
    s0 = r["s0"]
    plain = dict(r, c4_c7=1 / s0, c5_c7=1 / s0, c6_c7=1 / s0, c11_c13=1 / s0, c12_c13=1 / s0)
    assert db(response([500e3], 10e6, plain)[2][0]) == pytest.approx(-9.66, abs=1e-2)


def test_same_ratios_at_twice_the_clock():
    a, b = mapping(10e6, 500e3), mapping(20e6, 1e6)
    assert all(a[key] == pytest.approx(b[key]) for key in a)


@pytest.mark.parametrize("fs, fc", [(10e6, 0), (10e6, 5e6), (0, 1e3), (-1, 1e3)])
def test_mapping_refuses(fs, fc):
    with pytest.raises(ValueError):
        mapping(fs, fc)


def test_realised_ratios_of_the_netlists():
    from model.ladder import realised
    r, got = mapping(10e6, 500e3), realised("cells")
    assert set(got) == {key for key in r if "_c" in key}
    for key, value in got.items():
        assert value == pytest.approx(r[key], rel=2e-3), key


def test_mim_capacitance_formula(tmp_path):
    from model.ladder import mim_capacitance
    path = tmp_path / "a.spice"
    path.write_text("xc1 a b sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=26\nxc2 a b sky130_fd_pr__cap_mim_m3_1 w=6.728 l=7\n")
    caps = mim_capacitance(path)
    assert caps["xc1"] == pytest.approx(26 * 2e-15 * 7.15 ** 2)
    assert caps["xc2"] == pytest.approx(2e-15 * 6.878 * 7.15)
    path.write_text("xc1 a b sky130_fd_pr__cap_mim_m3_1 l=7\n")
    with pytest.raises(ValueError):
        mim_capacitance(path)


def test_prefilter_pole_and_droop():
    from model.ladder import prefilter
    r, c, rs = 1000.0, 26e-12, 100.0
    pole = 1 / (2 * np.pi * 2 * (r + rs) * c)
    assert pole == pytest.approx(2.7825e6, rel=1e-4)
    assert db(prefilter([pole], r, c, rs)[0]) == pytest.approx(-3.0103, abs=1e-4)
    assert np.degrees(np.angle(prefilter([pole], r, c, rs)[0])) == pytest.approx(-45.0, abs=1e-9)
    assert db(prefilter([100e3], r, c, rs)[0]) == pytest.approx(-10 * np.log10(1 + (100e3 / pole) ** 2), abs=1e-12)
    # without the source's 100 ohm the pole is the cell's own, 3.06 MHz
    assert db(prefilter([3.0607e6], r, c, 0.0)[0]) == pytest.approx(-3.0103, abs=2e-4)
    with pytest.raises(ValueError):
        prefilter([1e6], -1.0, c)
    with pytest.raises(ValueError):
        prefilter([1e6], r, 0.0)


def test_ideal_gains_with_prefilter():
    from model.ladder import ideal_gains_db, prefilter
    r = mapping(10e6, 500e3)
    got = ideal_gains_db(10e6, r, 1000.0, 26e-12)
    plain = db(response([100e3, 500e3, 2e6], 10e6, r)[2])
    droop = db(prefilter([100e3, 500e3, 2e6], 1000.0, 26e-12))
    assert got == pytest.approx(plain + droop, abs=1e-12)
    assert got[0] == pytest.approx(-6.017 - 0.0056, abs=1e-3)
    assert got[0] - got[2] == pytest.approx(34.28 + 1.8089 - 0.0056, abs=0.01)
