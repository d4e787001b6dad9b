"""Pulling from the core reactance"""

import pytest

from xosc import measure, pull


def test_capacitive_load_pulls_above_fs():
    assert abs(pull.load_ppm(-540.0) - 270.0) < 0.5
    assert pull.load_ppm(540.0) < 0


def test_load_ppm_matches_load_capacitance_formula():
    fs = measure.crystal_fs(pull.LM, pull.CM)
    load = 18.5e-12
    reactance = -1 / (2 * 3.141592653589793 * fs * load)
    expected = (measure.load_frequency(fs, pull.CM, 0.0, load) / fs - 1) * 1e6
    assert abs(pull.load_ppm(reactance) - expected) < 0.01 * expected


def test_search_result_is_read(tmp_path):
    path = tmp_path / "point.txt"
    path.write_text("point 1.8 27: 6.78e-06 -100.0004 -551.5\n")
    current, reactance = pull.read_point(path)
    assert abs(current - 6.78e-6) < 1e-12
    assert reactance == -551.5


def test_unconverged_search_fails(tmp_path):
    path = tmp_path / "point.txt"
    path.write_text("point 1.8 27: 6.0e-05 -320.0 -551.5\n")
    with pytest.raises(measure.MeasureError):
        pull.read_point(path)


def test_garbled_result_fails(tmp_path):
    path = tmp_path / "point.txt"
    path.write_text("point 1.8 27: nan\n")
    with pytest.raises(measure.MeasureError):
        pull.read_point(path)
