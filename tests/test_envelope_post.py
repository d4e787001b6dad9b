"""Envelope overshoot"""

import math

import numpy as np
import pytest

from xosc import envelope_post, measure


def shape(t, overshoot_share):
    return 0.02 + 0.29 * (1 - np.exp(-t / 15e-6)) + 0.29 * overshoot_share * np.exp(-((t - 50e-6) / 10e-6) ** 2)


def settling(overshoot_share, span=250e-6, step=0.5e-9):
    t = np.arange(0, span, step)
    return t, 0.8 + shape(t, overshoot_share) * np.sin(1e8 * t)


def test_known_overshoot():
    t, v = settling(0.08)
    value, settled, final_rate = envelope_post.overshoot(t, v)
    assert abs(final_rate) < 200
    expected = 100 * (shape(t, 0.08).max() / 0.31 - 1)
    assert abs(settled - 0.31) < 0.002
    assert abs(value - expected) < 0.3
    assert expected > 3


def test_no_overshoot_reads_near_zero():
    value, _, _ = envelope_post.overshoot(*settling(0.0))
    assert 0.0 <= value < 0.2


def test_short_record_fails():
    t = np.arange(0, 5e-6, 0.5e-9)
    with pytest.raises(measure.MeasureError):
        envelope_post.overshoot(t, 0.8 + 0.3 * np.sin(1e8 * t))
