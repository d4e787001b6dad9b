"""Measurement known answers"""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from xosc import measure

CASES = Path(__file__).parent / "cases"

LM, CM, RM = 10e-3, 10e-15, 100.0


def run_deck(deck_text, folder, name):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        pytest.fail(f"ngspice failed on {name}:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")


# fs formula

def test_fs_of_bench_crystal():
    fs = measure.crystal_fs(LM, CM)
    assert abs(fs - 15.9155e6) < 1e3
    assert round(fs / 1e6, 1) == 15.9


def test_fs_catches_factor_of_two():
    assert measure.crystal_fs(LM, 2 * CM) < 0.75 * measure.crystal_fs(LM, CM)


def test_fs_rejects_bad_values():
    with pytest.raises(measure.MeasureError):
        measure.crystal_fs(0.0, CM)
    with pytest.raises(measure.MeasureError):
        measure.crystal_fs(LM, -CM)


def test_load_frequency_above_fs():
    fs = measure.crystal_fs(LM, CM)
    ppm = (measure.load_frequency(fs, CM, 5e-12, 13.5e-12) / fs - 1) * 1e6
    assert abs(ppm - 270.3) < 0.5


# impedance of R parallel C

def test_impedance_of_r_parallel_c(tmp_path):
    run_deck((CASES / "rc_parallel.sp").read_text(), tmp_path, "rc")
    data = measure.read_wrdata(tmp_path / "rc.txt", 3)
    f0 = 15.9155e6
    z = measure.impedance_at(data[:, 0], data[:, 1] + 1j * data[:, 2], f0)
    expected = 1e3 / (1 + 1j * 2 * math.pi * f0 * 1e3 * 10e-12)
    assert abs(z.real - expected.real) < 2e-3 * abs(expected)
    assert abs(z.imag - expected.imag) < 2e-3 * abs(expected)
    assert z.imag < 0


def test_impedance_outside_sweep_fails():
    freq = np.array([1e6, 2e6, 3e6])
    with pytest.raises(measure.MeasureError):
        measure.impedance_at(freq, freq * 0 + 1, 5e6)


def test_impedance_needs_rising_frequency():
    with pytest.raises(measure.MeasureError):
        measure.impedance_at([3e6, 2e6, 1e6], [1, 1, 1], 2e6)


# edges, frequency and duty

def square(period, high_share, cycles, step):
    t = np.arange(0, cycles * period, step)
    v = np.where((t % period) < high_share * period, 1.8, 0.0)
    return t, v


def test_frequency_and_duty_of_square_wave():
    t, v = square(62.8e-9, 0.3, 40, 0.05e-9)
    rising = measure.crossings(t, v, 0.9, rising=True)
    falling = measure.crossings(t, v, 0.9, rising=False)
    assert abs(measure.frequency(rising) * 62.8e-9 - 1) < 1e-4
    assert abs(measure.duty(rising, falling) - 0.3) < 2e-3
    assert abs(measure.duty(falling, rising) - 0.7) < 2e-3


def test_duty_fails_on_missing_edge():
    t, v = square(62.8e-9, 0.5, 10, 0.1e-9)
    rising = measure.crossings(t, v, 0.9, rising=True)
    falling = measure.crossings(t, v, 0.9, rising=False)
    with pytest.raises(measure.MeasureError):
        measure.duty(rising, np.delete(falling, 4))


def test_frequency_needs_edges():
    with pytest.raises(measure.MeasureError):
        measure.frequency([1e-9, 2e-9])


# envelope growth rate

def ringing(sigma, cycles=200, step=0.2e-9, amplitude=0.3):
    omega = 1e8
    t = np.arange(0, cycles * 2 * math.pi / omega, step)
    return t, 0.8 + amplitude * np.exp(sigma * t) * np.sin(omega * t)


@pytest.mark.parametrize("sigma", [2e4, -2e4, 5e3])
def test_growth_rate_of_known_envelope(sigma):
    t, v = ringing(sigma)
    times, peaks = measure.envelope(t, v)
    rate = measure.growth_rate(times, peaks)
    assert abs(rate - sigma) < 0.03 * abs(sigma)


def test_growth_rate_ignores_drifting_mean():
    t, v = ringing(0.0)
    drifting = v + 0.04 * t / t[-1]
    times, peaks = measure.envelope(t, drifting)
    assert abs(measure.growth_rate(times, peaks)) < 100
    times, peaks = measure.envelope(t, v - 0.04 * t / t[-1])
    assert abs(measure.growth_rate(times, peaks)) < 100


def test_envelope_height_is_peak_not_peak_to_peak():
    t, v = ringing(0.0)
    _, peaks = measure.envelope(t, v)
    assert abs(np.median(peaks) - 0.3) < 3e-3


def test_envelope_fails_on_flat_input():
    t = np.linspace(0, 1e-6, 1000)
    with pytest.raises(measure.MeasureError):
        measure.envelope(t, np.full_like(t, 0.8))


# zero of the growth rate

def test_zero_of_rate_in_either_order():
    amplitudes = [200.0, 260.0, 320.0, 380.0]
    rates = [3000.0, 1000.0, -2000.0, -5000.0]
    expected = 260.0 + 60.0 * 1000.0 / 3000.0
    assert abs(measure.zero_of_rate(amplitudes, rates) - expected) < 1e-9
    assert abs(measure.zero_of_rate(amplitudes[::-1], rates[::-1]) - expected) < 1e-9


def test_zero_of_rate_unequal_slopes():
    assert abs(measure.zero_of_rate([100.0, 300.0], [100.0, -300.0]) - 150.0) < 1e-9
    assert abs(measure.zero_of_rate([300.0, 100.0], [-100.0, 300.0]) - 250.0) < 1e-9


def test_zero_of_rate_without_sign_change_fails():
    with pytest.raises(measure.MeasureError):
        measure.zero_of_rate([200.0, 300.0], [100.0, 50.0])
    with pytest.raises(measure.MeasureError):
        measure.zero_of_rate([200.0, 300.0], [-100.0, 50.0])


def test_zero_of_rate_rejects_nan():
    with pytest.raises(measure.MeasureError):
        measure.zero_of_rate([200.0, 300.0], [100.0, float("nan")])


def test_rate_bracket_in_either_order():
    amplitudes = [200.0, 260.0, 320.0, 380.0]
    rates = [3000.0, 1000.0, -2000.0, -5000.0]
    assert measure.rate_bracket(amplitudes, rates) == (260.0, 1000.0, 320.0, -2000.0)
    assert measure.rate_bracket(amplitudes[::-1], rates[::-1]) == (260.0, 1000.0, 320.0, -2000.0)


def test_rate_bracket_skips_a_rising_crossing():
    assert measure.rate_bracket([100.0, 200.0, 300.0, 400.0], [-50.0, 80.0, 20.0, -40.0])[0] == 300.0


def test_rate_bracket_rejects_shared_amplitude():
    with pytest.raises(measure.MeasureError):
        measure.rate_bracket([300.0, 300.0], [100.0, -100.0])


# wrdata reader

def test_wrdata_garbled_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("0 1\n1e-9 nonsense\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, 2)


def test_wrdata_wrong_columns_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("0 1 2\n1 2 3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, 2)


def test_wrdata_missing_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt", 2)


# ringing crystal under the benches' options

def ring_record(tmp_path, step):
    """Time and voltage of the ringing crystal of tests/cases/ring.sp at a largest step, from 2 us on."""
    deck = (CASES / "ring.sp").read_text().replace("TMAX", step)
    run_deck(deck, tmp_path, "ring")
    data = measure.read_wrdata(tmp_path / "ring.txt", 2)
    keep = data[:, 0] > 2e-6
    return data[keep, 0], data[keep, 1]


@pytest.mark.parametrize("step", ["0.15n", "0.5n"])
def test_crystal_rings_at_analytic_frequency_and_decay(tmp_path, step):
    t, v = ring_record(tmp_path, step)
    resistance = RM + 900.0
    alpha = resistance / (2 * LM)
    f_analytic = math.sqrt(1 / (LM * CM) - alpha ** 2) / (2 * math.pi)
    times, peaks = measure.envelope(t, v)
    rate = measure.growth_rate(times, peaks)
    print(f"step {step}: decay {rate:.1f} 1/s against {-alpha:.1f} 1/s")
    assert abs(rate + alpha) < 0.02 * alpha
    if step == "0.15n":
        f = measure.frequency(measure.crossings(t, v, 0.0))
        ppm = (f / f_analytic - 1) * 1e6
        print(f"step {step}: frequency {ppm:+.2f} ppm from analytic")
        assert abs(ppm) < 20


# frequency through trapezoidal steps

@pytest.mark.parametrize("step", ["0.15n", "0.3n", "1n"])
def test_trapezoidal_frequency_of_ringing_crystal_is_analytic(tmp_path, step):
    t, v = ring_record(tmp_path, step)
    alpha = (RM + 900.0) / (2 * LM)
    f_analytic = math.sqrt(1 / (LM * CM) - alpha ** 2) / (2 * math.pi)
    edges = measure.crossings(t, v, 0.0)
    raw = (measure.frequency(edges) / f_analytic - 1) * 1e6
    ppm = (measure.trapezoidal_frequency(t, edges) / f_analytic - 1) * 1e6
    print(f"step {step}: frequency {raw:+.2f} ppm from analytic, {ppm:+.3f} ppm corrected")
    assert abs(ppm) < 0.5
    # the uncorrected frequency is low by about (w h)^2 / 12
    h = float(step.rstrip("n")) * 1e-9
    expected = -1e6 * (2 * math.pi * f_analytic * h) ** 2 / 12
    assert abs(raw - expected) < 0.05 * abs(expected) + 0.5


def test_trapezoidal_frequency_of_even_steps_inverts_the_turn():
    f, h = 15.9e6, 1e-9
    w = 2 * math.pi * f
    turn = 2 * math.atan(w * h / 2)
    t = np.arange(0, 4001) * h
    # edges where the discrete phase passes whole turns
    edges = np.arange(1, 60) * 2 * math.pi / turn * h
    assert abs(measure.trapezoidal_frequency(t, edges) / f - 1) < 1e-12
    assert measure.frequency(edges) < f * (1 - 5e-4)


def test_trapezoidal_frequency_of_uneven_steps():
    f = 15.9e6
    w = 2 * math.pi * f
    steps = np.tile([1e-9, 0.2e-9, 0.5e-9], 3000)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    phase = np.concatenate(([0.0], np.cumsum(2 * np.arctan(w * steps / 2))))
    edges = np.interp(2 * math.pi * np.arange(1, 60), phase, t)
    assert abs(measure.trapezoidal_frequency(t, edges) / f - 1) < 1e-7


def test_trapezoidal_frequency_needs_steps_over_its_edges():
    t = np.linspace(0.0, 1e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.trapezoidal_frequency(t, [0.5e-6, 0.7e-6, 1.2e-6])
    with pytest.raises(measure.MeasureError):
        measure.trapezoidal_frequency(t[::-1], [0.2e-6, 0.4e-6, 0.6e-6])
    with pytest.raises(measure.MeasureError):
        measure.trapezoidal_frequency(t, [0.2e-6, 0.4e-6])


# mean over uneven steps

def test_time_mean_weights_by_step():
    t = np.array([0.0, 1.0, 1.1, 1.2, 2.0])
    v = np.array([1.0, 1.0, 3.0, 3.0, 3.0])
    assert abs(measure.time_mean(t, v) - 1.95) < 1e-12
    assert abs(np.mean(v) - 2.2) < 1e-12


def test_time_mean_fails_on_one_point():
    with pytest.raises(measure.MeasureError):
        measure.time_mean([0.0], [1.0])
