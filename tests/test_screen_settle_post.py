"""Screen-mode ICORE drift"""

import math

import numpy as np
import pytest

from xosc import measure, screen_settle_post

PERIOD = 2 * math.pi / 1e8


def record(current, span=110e-6, step=0.5e-9):
    t = np.arange(0, span, step)
    return t, 0.8 + 0.2 * np.sin(1e8 * t), current(t)


def test_steady_current_with_ripple_reads_near_zero():
    drift, mean = screen_settle_post.icore_drift(*record(lambda t: 30e-6 * (1 + 0.5 * np.sin(1e8 * t))))
    assert drift < 0.05
    assert abs(mean - 30e-6) < 0.05e-6


def test_known_slow_swing():
    drift, mean = screen_settle_post.icore_drift(*record(lambda t: 30e-6 * (1 + 0.04 * np.sin(2 * math.pi * t / 40e-6))))
    assert abs(drift - 4.0) < 0.2
    assert abs(mean - 30e-6) < 0.5e-6


def test_step_in_the_window_is_caught_either_way():
    up = screen_settle_post.icore_drift(*record(lambda t: np.where(t < 100e-6, 25e-6, 35e-6)))[0]
    down = screen_settle_post.icore_drift(*record(lambda t: np.where(t < 100e-6, 35e-6, 25e-6)))[0]
    assert up > 10 and down > 10


def test_sign_of_the_device_current_does_not_matter():
    drift, mean = screen_settle_post.icore_drift(*record(lambda t: -30e-6 + 0 * t))
    assert drift < 0.05 and mean > 0


def test_short_or_dead_record_fails():
    with pytest.raises(measure.MeasureError):
        screen_settle_post.icore_drift(*record(lambda t: 30e-6 + 0 * t, span=30e-6))
    t = np.arange(0, 110e-6, 0.5e-9)
    with pytest.raises(measure.MeasureError):
        screen_settle_post.icore_drift(t, 0.8 + 0 * t, 30e-6 + 0 * t)
