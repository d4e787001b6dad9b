"""Envelope settling figures"""

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from xosc import envelope_post, measure, osc

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
SPAN = 150e-6


def bump(t, overshoot_share):
    return 0.02 + 0.29 * (1 - np.exp(-t / 15e-6)) + 0.29 * overshoot_share * np.exp(-((t - 50e-6) / 10e-6) ** 2)


def approach(t, tau):
    return 0.3 - 0.1 * np.exp(-t / tau)


def ringing(t):
    return 0.3 * (1 + 0.1 * np.exp(-t / 60e-6) * np.sin(2 * math.pi * t / 40e-6))


def carrier(shape, span=SPAN, step=2.5e-9):
    t = np.arange(0, span, step)
    return t, 0.8 + shape(t) * np.sin(1e8 * t)


def test_known_overshoot():
    t, v = carrier(lambda t: bump(t, 0.08))
    figures = envelope_post.settling(t, v)
    expected = 100 * (bump(t, 0.08).max() / 0.31 - 1)
    assert abs(figures["settled_mv"] - 310) < 2
    assert abs(figures["overshoot_pct"] - expected) < 0.3
    assert expected > 3
    assert figures["hunting_cycles"] <= 1


def test_no_overshoot_reads_near_zero():
    figures = envelope_post.settling(*carrier(lambda t: bump(t, 0.0)))
    assert 0.0 <= figures["overshoot_pct"] < 0.2


def test_end_gap_and_time_constant_of_a_fast_and_a_slow_approach():
    fast = envelope_post.settling(*carrier(lambda t: approach(t, 20e-6)))
    slow = envelope_post.settling(*carrier(lambda t: approach(t, 35e-6)))
    fast_expected = 100 * 0.1 * math.exp(-150 / 20) / 0.3
    slow_expected = 100 * 0.1 * math.exp(-150 / 35) / 0.3
    print(f"gaps {fast['final_gap_pct']:.3f} and {slow['final_gap_pct']:.3f} %, "
          f"time constants {fast['tail_tau_us']:.1f} and {slow['tail_tau_us']:.1f} us")
    assert abs(fast["final_gap_pct"] - fast_expected) < 0.02
    assert abs(slow["final_gap_pct"] - slow_expected) < 0.05
    assert abs(fast["tail_tau_us"] - 20) < 1
    assert abs(slow["tail_tau_us"] - 35) < 2
    assert abs(slow["settled_mv"] - 300) < 1
    assert slow["final_rate_per_s"] > 0
    assert fast["hunting_cycles"] == 0
    assert slow["overshoot_pct"] == 0


def test_end_gap_from_above():
    figures = envelope_post.settling(*carrier(lambda t: 0.3 + 0.1 * np.exp(-t / 30e-6)))
    assert abs(figures["final_gap_pct"] - 100 * 0.1 * math.exp(-150 / 30) / 0.3) < 0.05
    assert abs(figures["tail_tau_us"] - 30) < 2
    assert figures["final_rate_per_s"] < 0


def test_fast_loop_with_a_slow_creep_keeps_its_time_constant():
    figures = envelope_post.settling(*carrier(lambda t: approach(t, 5e-6) + 0.001 * t / SPAN))
    print(f"time constant {figures['tail_tau_us']:.2f} us over a tail of {figures['tail_us']:.1f} us")
    assert abs(figures["tail_tau_us"] - 5) < 1
    assert figures["final_gap_pct"] < 0.5


def test_still_rising_record_reads_no_overshoot_or_hunting():
    figures = envelope_post.settling(*carrier(lambda t: approach(t, 100e-6)))
    expected = 100 * 0.1 * math.exp(-1.5) / 0.3
    print(f"gap {figures['final_gap_pct']:.2f} % against {expected:.2f} %")
    assert abs(figures["final_gap_pct"] - expected) < 0.5
    assert "overshoot_pct" not in figures
    assert "hunting_cycles" not in figures


def test_linear_ramp_reads_no_overshoot_or_hunting():
    figures = envelope_post.settling(*carrier(lambda t: 0.2 + 0.1 * t / SPAN))
    assert figures["final_gap_pct"] > envelope_post.SETTLED_GAP_PCT
    assert "overshoot_pct" not in figures


def test_ringing_envelope_counts_turns():
    figures = envelope_post.settling(*carrier(ringing))
    assert figures["final_gap_pct"] < envelope_post.SETTLED_GAP_PCT
    assert figures["hunting_cycles"] >= 5


def test_creep_after_the_first_approach_is_not_hunting():
    creep = lambda t: approach(t, 8e-6) + 0.004 * (1 - np.exp(-t / 40e-6))
    figures = envelope_post.settling(*carrier(creep))
    assert figures["hunting_cycles"] == 0
    assert figures["overshoot_pct"] < 0.1


def test_scattered_cycle_peaks_do_not_read_as_overshoot():
    t, v = carrier(lambda t: approach(t, 8e-6))
    cycles = np.floor(t * 1e8 / (2 * math.pi))
    scatter = 1 + 0.015 * np.sin(12.9898 * cycles) * (cycles % 7 == 3)
    figures = envelope_post.settling(t, 0.8 + (v - 0.8) * scatter)
    print(f"overshoot {figures['overshoot_pct']:.3f} %, tail {figures['tail_us']:.1f} us")
    assert figures["overshoot_pct"] < 0.3
    assert figures["hunting_cycles"] == 0
    assert figures["tail_us"] > 60
    assert figures["final_gap_pct"] < 0.2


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


# crystal decay at every step that reads only an envelope

def deck_step(name):
    text = (ROOT / "benches" / name).read_text()
    found = re.search(r"^tran\s+(\S+)", text, re.M)
    assert found, f"benches/{name} has no tran line"
    return found.group(1)


ENVELOPE_STEPS = {
    "envelope": lambda: deck_step("envelope.sp"),
    "screen_settle": lambda: deck_step("screen_settle.sp"),
    "osc growth": lambda: osc.GROWTH_STEP,
}


@pytest.mark.parametrize("run", sorted(ENVELOPE_STEPS))
def test_crystal_decays_at_every_envelope_step(tmp_path, run):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    step = ENVELOPE_STEPS[run]()
    (tmp_path / "ring.sp").write_text((CASES / "ring.sp").read_text().replace("TMAX", step))
    result = subprocess.run(["ngspice", "-b", "ring.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        pytest.fail(result.stdout[-2000:])
    data = measure.read_wrdata(tmp_path / "ring.txt", 2)
    keep = data[:, 0] > 2e-6
    alpha = (100.0 + 900.0) / (2 * 10e-3)
    rate = measure.growth_rate(*measure.envelope(data[keep, 0], data[keep, 1]))
    print(f"{run} step {step}: decay {rate:.1f} 1/s against {-alpha:.1f} 1/s")
    assert abs(rate + alpha) < 0.02 * alpha
