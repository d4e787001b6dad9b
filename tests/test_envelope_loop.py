"""Envelope loop margin from a regulator sweep"""

import math

import numpy as np
import pytest

from xosc import envelope_loop, measure

SWEEP = """# make regsweep
== tt
i_0mv_ua = 30
i_100mv_ua = 20
i_200mv_ua = 20
i_300mv_ua = 10
i_400mv_ua = 0
istart_ua = 30
== ss
i_0mv_ua = 30
i_100mv_ua = 20
i_200mv_ua = 10
i_300mv_ua = 0
istart_ua = 30
"""


def test_margin_without_crossover():
    assert envelope_loop.margin(1.0, 200e-6) == (0.0, 180.0)


def test_margin_of_one_pole_and_gain_two():
    crossover, phase = envelope_loop.margin(2.0, 100e-6, filters=())
    assert crossover == pytest.approx(math.sqrt(3) / 100e-6 / (2 * math.pi))
    assert phase == pytest.approx(120.0)


def test_filter_poles_cost_phase():
    _, bare = envelope_loop.margin(10.0, 200e-6, filters=())
    _, filtered = envelope_loop.margin(10.0, 200e-6)
    assert filtered < bare


def test_loop_gain_on_a_linear_slope(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(SWEEP)
    amplitudes, currents, _ = envelope_loop.read_sweep(path)["tt"]
    current, slope, gain, _ = envelope_loop.point(amplitudes, currents, 250.0, class_c=1000.0)
    assert current == pytest.approx(15.0)
    assert slope == pytest.approx(0.1)
    assert gain == pytest.approx(250.0 * 0.1 / 15.0)


def test_mid_cut_finds_half_the_start_current_at_each_corner(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(SWEEP)
    tables = envelope_loop.read_sweep(path)
    assert envelope_loop.mid_cut(*tables["tt"]) == pytest.approx(250.0)
    assert envelope_loop.mid_cut(*tables["ss"]) == pytest.approx(150.0)


def test_closing_time_of_the_bench_crystal():
    assert envelope_loop.closing_time(0.0, 100.0) == pytest.approx(200e-6)
    assert envelope_loop.closing_time(5.0, 100.0) == pytest.approx(200e-6 / 6)
    assert envelope_loop.closing_time(5.0, 50.0) == pytest.approx(400e-6 / 6)
    with pytest.raises(measure.MeasureError):
        envelope_loop.closing_time(5.0, 0.0)


def test_missing_or_garbled_sweep_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        envelope_loop.read_sweep(tmp_path / "none.txt")
    path = tmp_path / "bad.txt"
    path.write_text("== tt\ni_0mv_ua = 1\n")
    with pytest.raises(measure.MeasureError):
        envelope_loop.read_sweep(path)
    path.write_text(SWEEP.replace("istart_ua", "isettle_ua"))
    with pytest.raises(measure.MeasureError):
        envelope_loop.read_sweep(path)


def test_flat_table_has_no_mid_cut():
    with pytest.raises(measure.MeasureError):
        envelope_loop.mid_cut(np.array([0.0, 100.0, 200.0]), np.array([20.0, 20.0, 20.0]), 20.0)
