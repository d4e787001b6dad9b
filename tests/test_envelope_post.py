"""Envelope settling figures"""

import math

import numpy as np
import pytest

from xosc import envelope_post, measure


def bump(t, overshoot_share):
    return 0.02 + 0.29 * (1 - np.exp(-t / 15e-6)) + 0.29 * overshoot_share * np.exp(-((t - 50e-6) / 10e-6) ** 2)


def approach(t, tau):
    return 0.3 - 0.1 * np.exp(-t / tau)


def ringing(t):
    return 0.3 * (1 + 0.1 * np.exp(-t / 150e-6) * np.sin(2 * math.pi * t / 40e-6))


def carrier(shape, span=220e-6, step=0.5e-9):
    t = np.arange(0, span, step)
    return t, 0.8 + shape(t) * np.sin(1e8 * t)


def test_known_overshoot():
    t, v = carrier(lambda t: bump(t, 0.08), span=250e-6)
    figures = envelope_post.settling(t, v)
    expected = 100 * (bump(t, 0.08).max() / 0.31 - 1)
    assert abs(figures["settled_mv"] - 310) < 2
    assert abs(figures["overshoot_pct"] - expected) < 0.3
    assert expected > 3
    assert figures["hunting_cycles"] <= 1


def test_no_overshoot_reads_near_zero():
    figures = envelope_post.settling(*carrier(lambda t: bump(t, 0.0), span=250e-6))
    assert 0.0 <= figures["overshoot_pct"] < 0.2


def test_end_gap_of_a_fast_and_a_slow_approach():
    fast = envelope_post.settling(*carrier(lambda t: approach(t, 40e-6)))
    slow = envelope_post.settling(*carrier(lambda t: approach(t, 100e-6)))
    fast_expected = 100 * 0.1 * math.exp(-220 / 40) / 0.3
    slow_expected = 100 * 0.1 * math.exp(-220 / 100) / 0.3
    assert abs(fast["final_gap_pct"] - fast_expected) < 0.1
    assert abs(slow["final_gap_pct"] - slow_expected) < 0.4
    assert abs(slow["settled_mv"] - 300) < 3
    assert abs(slow["tail_tau_us"] - 100) < 15
    assert slow["final_rate_per_s"] > 0
    assert fast["hunting_cycles"] == 0
    assert slow["overshoot_pct"] == 0


def test_end_gap_from_above():
    figures = envelope_post.settling(*carrier(lambda t: 0.3 + 0.1 * np.exp(-t / 60e-6)))
    assert abs(figures["final_gap_pct"] - 100 * 0.1 * math.exp(-220 / 60) / 0.3) < 0.1
    assert figures["final_rate_per_s"] < 0


def test_ringing_envelope_counts_turns():
    figures = envelope_post.settling(*carrier(ringing))
    assert figures["hunting_cycles"] >= 6


def test_short_record_fails():
    t = np.arange(0, 5e-6, 0.5e-9)
    with pytest.raises(measure.MeasureError):
        envelope_post.settling(t, 0.8 + 0.3 * np.sin(1e8 * t))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "envelope.txt"
    path.write_text("0 0.8\n1e-9 nan-ish\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, 2)


def test_loop_margin_known_answers():
    gain, crossover, margin = envelope_post.loop_margin(50e-6, 100)
    assert abs(gain - 3) < 1e-9
    assert abs(crossover - math.sqrt(8) / 200e-6 / (2 * math.pi)) < 1
    assert 95 < margin < 110
    flat = envelope_post.loop_margin(150e-6, 100)
    assert flat[2] == 180 and flat[1] == 0
    with pytest.raises(measure.MeasureError):
        envelope_post.loop_margin(-1e-6, 100)
