"""Settled-amplitude search of the osc bench"""

import numpy as np
import pytest

from xosc import measure, osc


def counting(curve):
    """A fake run that settles 1.5 % above its start, as the transistor runs do."""
    calls = []

    def run_point(name, start):
        amplitude = 1.015 * start
        calls.append(amplitude)
        return amplitude, curve(amplitude)

    return run_point, calls


def settled_zero(curve):
    """Search, then add the settled run's point at the estimate, as the bench does."""
    run_point, calls = counting(curve)
    estimate, points, start = osc.search(run_point)
    assert abs(1.015 * start - estimate) < 1e-6
    amplitude, rate = run_point("settled", start)
    points = [point for point in points if abs(point[0] - amplitude) > 0.01] + [(amplitude, rate)]
    return measure.zero_of_rate([p[0] for p in points], [p[1] for p in points]), len(calls) - 1


def linear(zero, slope=-15.0):
    return lambda amplitude: slope * (amplitude - zero)


def kinked(zero):
    return lambda amplitude: 30.0 * (zero - amplitude) if amplitude < zero else 10.0 * (zero - amplitude)


# secant step

def test_next_amplitude_goes_up_past_the_zero():
    target = osc.next_amplitude([(250.0, 2000.0), (330.0, 800.0)])
    zero = 330.0 + 800.0 / 15.0
    assert zero < target < 330.0 + (zero - 330.0) * 1.2


def test_next_amplitude_goes_down_past_the_zero():
    target = osc.next_amplitude([(330.0, -1200.0), (250.0, -400.0)])
    assert 250.0 - 40.0 * 1.2 < target < 250.0 - 40.0


def test_next_amplitude_limits_its_step():
    assert osc.next_amplitude([(250.0, 2000.0), (330.0, 1990.0)]) == 330.0 + osc.SEARCH_STEP_MV[1]
    assert osc.next_amplitude([(250.0, 2000.0), (330.0, 2500.0)]) == 330.0 + osc.SEARCH_STEP_MV[1]
    assert osc.next_amplitude([(250.0, 2000.0), (330.0, 1.0)]) == 330.0 + osc.SEARCH_STEP_MV[0]


def test_next_amplitude_rejects_a_rising_zero():
    with pytest.raises(osc.SimulationError):
        osc.next_amplitude([(250.0, -100.0), (330.0, 100.0)])


def test_next_amplitude_stops_at_the_limit():
    with pytest.raises(osc.SimulationError):
        osc.next_amplitude([(800.0, 500.0), (880.0, 400.0)])


# start of a run

def test_start_is_interpolated_by_measured_amplitude():
    starts, measured = [250.0, 280.0, 330.0], [270.0, 297.0, 336.0]
    assert osc.start_for_amplitude(297.0, starts, measured) == pytest.approx(280.0)
    assert osc.start_for_amplitude(283.5, starts, measured) == pytest.approx(265.0)
    assert osc.start_for_amplitude(283.5, starts[::-1], measured[::-1]) == pytest.approx(265.0)


def test_start_outside_the_runs_is_scaled_from_the_nearest():
    starts, measured = [250.0, 330.0], [270.0, 336.0]
    assert osc.start_for_amplitude(216.0, starts, measured) == pytest.approx(200.0)
    assert osc.start_for_amplitude(392.0, starts, measured) == pytest.approx(385.0)
    assert osc.start_for_amplitude(392.0, starts[::-1], measured[::-1]) == pytest.approx(385.0)


# search on known curves

@pytest.mark.parametrize("zero", [180.0, 290.0, 311.0, 450.0, 545.0])
def test_search_finds_a_linear_zero(zero):
    found, runs = settled_zero(linear(zero))
    print(f"zero {zero} mV found at {found:.2f} mV after {runs} search runs")
    assert abs(found - zero) < 0.5
    assert runs <= osc.SEARCH_RUNS


@pytest.mark.parametrize("zero", [270.0, 300.0, 460.0])
def test_search_narrows_a_kinked_zero(zero):
    found, runs = settled_zero(kinked(zero))
    print(f"kinked zero {zero} mV found at {found:.2f} mV after {runs} search runs")
    assert abs(found - zero) < 0.03 * zero
    assert runs <= osc.SEARCH_RUNS


def test_search_without_zero_fails():
    run_point, calls = counting(lambda amplitude: 500.0)
    with pytest.raises(osc.SimulationError):
        osc.search(run_point)
    assert len(calls) <= osc.SEARCH_RUNS


def test_search_with_rising_rate_fails():
    run_point, _ = counting(lambda amplitude: 10.0 * (amplitude - 290.0))
    with pytest.raises(osc.SimulationError):
        osc.search(run_point)


# figures at the zero

def test_settled_figures_at_the_run_amplitude():
    figures = osc.settled_figures(300.0, 300.0, 280.0, 1.2e-3, 100.0)
    assert figures["amp_mv"] == 300.0
    assert abs(figures["gate_mv"] - 280.0) < 1e-9
    assert abs(figures["drive_uw"] - 72.0) < 1e-6


def test_settled_figures_scale_to_the_zero():
    figures = osc.settled_figures(300.0, 330.0, 280.0, 1.2e-3, 50.0)
    scale = 300.0 / 330.0
    assert abs(figures["gate_mv"] - 280.0 * scale) < 1e-9
    assert abs(figures["drive_uw"] - 36.0 * scale ** 2) < 1e-6


def test_settled_figures_reject_bad_input():
    with pytest.raises(measure.MeasureError):
        osc.settled_figures(300.0, 0.0, 280.0, 1.2e-3, 100.0)
    with pytest.raises(measure.MeasureError):
        osc.settled_figures(300.0, 300.0, 280.0, 1.2e-3, -100.0)


def test_motional_current_of_bench_crystal():
    assert abs(osc.motional_current(0.333) - 1.265e-3) < 0.01e-3


# command line

def test_rm_from_the_command_line():
    assert osc.arguments(["--rm", "50"]).rm == 50.0
    assert osc.arguments([]).rm == osc.RM


def test_bad_rm_is_refused():
    with pytest.raises(SystemExit):
        osc.arguments(["--rm", "-5"])
    with pytest.raises(SystemExit):
        osc.arguments(["--rm", "fifty"])


# envelope of a synthetic run

def synthetic_run(amplitude, sigma, offset=0.8):
    fs = 15.9e6
    t = np.arange(0, 4e-6, 0.5e-9)
    v = offset + 0.05 * t / t[-1] + amplitude * np.exp(sigma * t) * np.sin(2 * np.pi * fs * t)
    return {"time": t, "v(xi)": v}


@pytest.mark.parametrize("sigma", [-2000.0, 3000.0])
def test_envelope_point_of_known_run(sigma):
    amplitude, rate = osc.envelope_point(synthetic_run(0.3, sigma), "v(xi)")
    print(f"growth rate {rate:+.0f} 1/s against {sigma:+.0f} 1/s")
    assert abs(amplitude - 300.0) < 0.01 * 300.0
    assert abs(rate - sigma) < 0.05 * abs(sigma)


def test_envelope_point_of_missing_vector_fails():
    with pytest.raises(KeyError):
        osc.envelope_point(synthetic_run(0.3, 0.0), "v(xo)")


# gain device over its fingers

def test_gain_device_peak_sums_fingers_and_takes_largest_vdsat():
    straight = osc.probes.Transistor("x3", "xo", "gate", "xn1", "vss", "sky130_fd_pr__nfet_01v8")
    turned = osc.probes.Transistor("x4", "xn1", "gate", "xo", "vss", "sky130_fd_pr__nfet_01v8")
    found = [straight, turned]
    columns = {
        "@m.xtop.xcore.x3.msky130_fd_pr__nfet_01v8[id]": np.array([1e-3, 2e-3]),
        "@m.xtop.xcore.x4.msky130_fd_pr__nfet_01v8[id]": np.array([1e-3, 2e-3]),
        "@m.xtop.xcore.x3.msky130_fd_pr__nfet_01v8[vdsat]": np.array([0.10, 0.30]),
        "@m.xtop.xcore.x4.msky130_fd_pr__nfet_01v8[vdsat]": np.array([0.20, 0.25]),
    }
    current, vdsat = osc.gain_device_peak(columns, found)
    assert np.allclose(current, [2e-3, 4e-3])
    assert np.allclose(vdsat, [0.20, 0.30])


def test_gain_device_peak_without_a_finger_column_fails():
    straight = osc.probes.Transistor("x3", "xo", "gate", "xn1", "vss", "sky130_fd_pr__nfet_01v8")
    with pytest.raises(KeyError):
        osc.gain_device_peak({"@m.xtop.xcore.x3.msky130_fd_pr__nfet_01v8[id]": np.ones(2)}, [straight])


# settled point with a fake oscillator

def test_settle_finds_the_zero_and_scales_to_it(monkeypatch):
    zero = 305.0
    calls = []

    def growth(name, start, rm):
        amplitude = 1.03 * start
        calls.append((name, rm))
        return amplitude, -20.0 * (amplitude - zero)

    def settled(name, start, rm, step, stop_us, frequency=True):
        calls.append((name, step, stop_us, frequency))
        amplitude = 1.03 * start
        return (amplitude, -20.0 * (amplitude - zero)), 0.94 * amplitude, osc.motional_current(amplitude * 1e-3), {"vds_margin_v": 0.2}

    monkeypatch.setattr(osc, "growth_point", growth)
    monkeypatch.setattr(osc, "settled_run", settled)
    figures = osc.settle(50.0, frequency=False)
    print(figures, calls[-1])
    assert calls[-1] == ("settled", osc.GROWTH_STEP, osc.GROWTH_STOP_US, False)
    assert all(call[1] == 50.0 for call in calls[:-1])
    assert figures["amp_mv"] == pytest.approx(zero, abs=0.05)
    assert figures["gate_mv"] == pytest.approx(0.94 * zero, abs=0.05)
    assert figures["drive_uw"] == pytest.approx(1e6 * 50.0 * osc.motional_current(zero * 1e-3) ** 2 / 2, rel=1e-3)
    assert figures["vds_margin_v"] == 0.2


@pytest.mark.parametrize("frequency, step, stop_us", [
    (True, osc.FINAL_STEP, osc.FINAL_STOP_US),
    (False, osc.GROWTH_STEP, osc.GROWTH_STOP_US),
])
def test_settled_run_takes_the_final_step_only_where_it_reads_a_frequency(monkeypatch, frequency, step, stop_us):
    steps = []
    monkeypatch.setattr(osc, "growth_point", lambda name, start, rm: (start, -20.0 * (start - 290.0)))

    def settled(name, start, rm, step, stop_us, frequency=True):
        steps.append((step, stop_us, frequency))
        return (start, -20.0 * (start - 290.0)), 270.0, 1.1e-3, {}

    monkeypatch.setattr(osc, "settled_run", settled)
    osc.settle(100.0, frequency=frequency)
    assert steps == [(step, stop_us, frequency)]


def test_a_seed_marks_a_mismatch_sample(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    assert osc.mismatch_sample()
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert not osc.mismatch_sample()
    monkeypatch.delenv("SIGNOFF_SEED")
    assert not osc.mismatch_sample()


# clock figures of a settled run

def test_clock_figures_take_the_frequency_back_through_the_steps():
    """CLK following a resonance at fs + 250 ppm that 0.3 ns trapezoidal steps turn late, high half of each cycle."""
    fs = measure.crystal_fs(osc.LM, osc.CM)
    f = fs * (1 + 250e-6)
    h = 0.3e-9
    t = np.arange(0, 13334) * h
    phase = np.arange(t.size) * 2 * np.arctan(np.pi * f * h) / (2 * np.pi)
    clk = 0.9 + 0.9 * np.sin(2 * np.pi * phase)
    late = {"time": t, "v(clk)": clk, "v(vdd)": np.full(t.size, 1.8), "i(vsup)": np.full(t.size, -300e-6)}
    figures = osc.clock_figures(late)
    raw = 1e6 * (measure.frequency(measure.crossings(t, clk, 0.9)) / fs - 1)
    assert raw < 250 - 60
    assert figures["fclk_ppm"] == pytest.approx(250, abs=2)
    assert figures["duty_pct"] == pytest.approx(50, abs=0.5)
    assert figures["idd_ua"] == pytest.approx(300)
    assert "fclk_ppm" not in osc.clock_figures(late, frequency=False)
