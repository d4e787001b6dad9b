"""Model of the oscillator on known answers"""

import math
from pathlib import Path

import numpy as np
import pytest

from xosc import measure, model, model_runs

CASES = Path(__file__).parent / "cases"
W = model.OMEGA
GM_CRIT = model.RM * W ** 2 * 27e-12 * 27e-12


def lossless(c3=0.0):
    return {"c1": 27e-12, "c2": 27e-12, "c3": c3, "g1": 0.0, "gds": 0.0, "rf": math.inf}


def test_bench_crystal_resonates_at_15_9_mhz():
    assert abs(measure.crystal_fs(model.LM, model.CM) - 15.915e6) < 5e3


def test_leeson_known_answer():
    value = model.leeson(1e6, 2.4e9, 3.75, 1e-3, 10 ** 0.6, 1e6)
    assert abs(value - (-111.8)) < 0.1


def test_leeson_doubles_with_f_and_falls_with_offset():
    base = model.leeson(1e4, 16e6, 9000, 60e-6, 10, 1e6)
    assert abs(model.leeson(1e4, 16e6, 9000, 60e-6, 20, 1e6) - base - 3.01) < 0.01
    assert abs(model.leeson(1e4, 16e6, 9000, 120e-6, 10, 1e6) - base + 3.01) < 0.01
    assert model.leeson(1e5, 16e6, 9000, 60e-6, 10, 1e6) < base


def test_leeson_rejects_a_zero_power():
    with pytest.raises(measure.MeasureError):
        model.leeson(1e4, 16e6, 9000, 0.0, 10, 1e6)


def test_impedance_of_r_parallel_c():
    resistance, capacitance, ground = 150e3, 5.5e-12, 27e-12
    z = model.core_impedance(0.0, ground, ground, capacitance, W, rf=resistance)
    expected = 1 / (1 / resistance + 1j * W * (capacitance + ground / 2))
    assert abs(z - expected) < 1e-6 * abs(expected)


def test_pierce_limit_for_unequal_capacitors():
    for c1, c2 in ((20e-12, 40e-12), (40e-12, 20e-12)):
        z = model.core_impedance(2e-3, c1, c2, 0.0, W)
        assert abs(z.real + 2e-3 / (W ** 2 * c1 * c2)) < 1e-9
        assert abs(z.imag + (1 / c1 + 1 / c2) / W) < 1e-6


def test_impedance_matches_the_ideal_transconductor_formula():
    gm, c1, c2, c3 = 1.45e-3, 27e-12, 27e-12, 5.5e-12
    expected = (gm + 1j * W * (c1 + c2)) / (-W ** 2 * (c1 * c2 + c3 * (c1 + c2)) + 1j * W * gm * c3)
    assert abs(model.core_impedance(gm, c1, c2, c3, W) - expected) < 1e-6 * abs(expected)
    assert abs(expected.real + 100) < 1.0


def test_losses_raise_the_real_part():
    bare = model.core_impedance(1.45e-3, 27e-12, 27e-12, 5.5e-12, W)
    lossy = model.core_impedance(1.45e-3, 27e-12, 27e-12, 5.5e-12, W, gds=50e-6, rf=150e3)
    assert lossy.real > bare.real + 1


def test_noise_factor_and_corner():
    reference = 4 * model.BOLTZMANN * model.T0 * 100
    assert abs(model.noise_factor(reference, 100) - 2) < 1e-9
    assert abs(model.noise_factor(3 * reference, 100) - 4) < 1e-9
    assert abs(model.flicker_corner(16e6, 2 * reference, reference, 100) - 16e6) < 1
    assert abs(model.flicker_corner(16e6, reference, 3 * reference, 100) - 4e6) < 1


def straight_table(root=0.3):
    """Gm that falls linearly through GM_CRIT at root, at two currents."""
    amplitudes = [0.1, 0.2, 0.25, 0.35, 0.4]
    gms = [GM_CRIT * (2 - a / root) for a in amplitudes]
    return model.Transconductance({20e-6: (amplitudes, gms), 30e-6: (amplitudes, gms)})


def flat_regulator():
    return model.Regulator([0.0, 0.2, 0.5], [25e-6, 25e-6, 25e-6])


def test_settled_amplitude_on_a_made_up_table():
    built = model.Model(lossless(), flat_regulator(), 1e-6, {"normal": straight_table()})
    assert abs(built.settled("normal") - 0.3) < 1e-4
    built = model.Model(lossless(), flat_regulator(), 1e-6, {"normal": straight_table(0.22)})
    assert abs(built.settled("normal") - 0.22) < 1e-4


def test_settled_amplitude_follows_the_crystal():
    # Gm falls through Rm w^2 C1 C2 at 1.2 and 0.5 times the root for Rm 80 and 150 ohm
    built = model.Model(lossless(), flat_regulator(), 1e-6, {"normal": straight_table()})
    assert abs(built.settled("normal", 80.0) - 0.36) < 1e-4
    assert abs(built.settled("normal", 150.0) - 0.15) < 1e-4
    assert abs(built.settled("normal") - 0.3) < 1e-4


def test_settled_amplitude_needs_a_stable_zero():
    with pytest.raises(measure.MeasureError):
        model.settled_amplitude(lambda a: -1.0, 0.01, 0.5)
    assert abs(model.settled_amplitude(lambda a: (a - 0.1) * (a - 0.3), 0.01, 0.5) - 0.3) < 1e-4


def test_transconductance_between_currents_and_beyond_the_runs():
    table = model.Transconductance({10e-6: ([0.1, 0.2, 0.3], [1e-3, 1e-3, 1e-3]),
                                    30e-6: ([0.1, 0.2, 0.3], [3e-3, 3e-3, 3e-3])})
    assert abs(table(0.2, 20e-6) - 2e-3) < 1e-12
    assert abs(table(0.6, 30e-6) - 1.5e-3) < 1e-12
    assert abs(table(0.01, 10e-6) - 1e-3) < 1e-12


def test_tables_round_trip(tmp_path):
    path = tmp_path / "tables.txt"
    passive = {**lossless(5.5e-12), "rf": 150e3}
    model.write_tables(path, passive, flat_regulator(), 1.5e-6, {"normal": straight_table()})
    read_passive, regulator, tau, tables = model.read_tables(path)
    assert abs(read_passive["rf"] - 150e3) < 1
    assert abs(tau - 1.5e-6) < 1e-12
    assert abs(tables["normal"](0.3, 25e-6) - GM_CRIT) < 1e-6 * GM_CRIT


def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        model.read_tables(tmp_path / "absent.txt")


def test_garbled_table_fails():
    with pytest.raises(measure.MeasureError, match="not a table line"):
        model.read_tables(CASES / "model_tables_garbled.txt")


def test_table_without_passive_network_fails():
    with pytest.raises(measure.MeasureError, match="incomplete"):
        model.read_tables(CASES / "model_tables_incomplete.txt")


def test_envelope_grows_with_its_time_constant():
    # net -200 ohm in series with 10 mH grows as exp(t / 100 us)
    times, amplitudes, _ = model.envelope_run(lambda a, i: -200.0, lambda a: 25e-6, 1e-6, 1e-3, 200e-6)
    expected = 1e-3 * np.exp(times / 100e-6)
    assert np.max(np.abs(amplitudes / expected - 1)) < 1e-4
    assert abs(model.rise_time(times, amplitudes, 2e-3) - 100e-6 * math.log(2)) < 0.5e-6


def test_envelope_decays_with_a_positive_loss():
    times, amplitudes, _ = model.envelope_run(lambda a, i: 100.0, lambda a: 25e-6, 1e-6, 1e-3, 200e-6)
    assert abs(amplitudes[-1] / 1e-3 - math.exp(-1)) < 1e-4


def test_envelope_current_follows_the_filter():
    times, _, currents = model.envelope_run(lambda a, i: 0.0, lambda a: 10e-6 if a < 0 else 20e-6, 2e-6, 1e-3, 20e-6)
    assert currents[0] == 20e-6
    assert abs(currents[-1] - 20e-6) < 1e-12


def test_thermal_amplitude_of_the_motional_arm():
    # kT in Lm at 300 K: 0.91 nA peak, 0.24 uV on XI, 52 times under the pin's sqrt(kT/C1)
    start = model.thermal_amplitude(300.0, 27e-12, 5.5e-12)
    assert abs(start - 0.2395e-6) < 0.001e-6
    pin = math.sqrt(model.BOLTZMANN * 300.0 / 27e-12)
    assert 51 < pin / start < 53
    assert abs(model.thermal_amplitude(1200.0, 27e-12, 5.5e-12) / start - 2) < 1e-9
    with pytest.raises(measure.MeasureError):
        model.thermal_amplitude(0.0, 27e-12, 5.5e-12)


class Logistic:
    """Loss K (A - A0) / A0, so the envelope is logistic with time constant 2 Lm / K."""

    filter_tau = 1e-6

    def __init__(self, gain, final):
        self.gain, self.final = gain, final

    def regulator(self, amplitude):
        return 25e-6

    def loss(self, mode):
        return lambda amplitude, current: self.gain * (amplitude - self.final) / self.final

    def start_up(self, mode, start, stop):
        return model.envelope_run(self.loss(mode), self.regulator, self.filter_tau, start, stop)


def test_start_up_from_thermal_amplitude_takes_about_14_time_constants():
    # 90 % of a logistic from A_s: t = tau ln(9 (A0 / A_s - 1)), 16.24 tau from 0.24 uV to 300 mV
    start = model.thermal_amplitude(300.0, 27e-12, 5.5e-12)
    tau = 2 * model.LM / 200.0
    elapsed, overshoot, _ = model.start_up(Logistic(200.0, 0.3), "normal", 0.3, start)
    assert abs(elapsed - tau * math.log(9 * (0.3 / start - 1))) < 1e-3 * elapsed
    assert 16.1 < elapsed / tau < 16.4
    assert 13.9 < math.log(0.3 / start) < 14.2
    assert overshoot == 0


def test_overshoot():
    assert abs(model.overshoot_pct(np.array([0.1, 0.33, 0.3]), 0.3) - 10) < 1e-9
    assert model.overshoot_pct(np.array([0.1, 0.2, 0.3]), 0.3) == 0


def test_amplitude_curve_file(tmp_path):
    normal = (np.array([0.0, 1e-3]), np.array([1e-6, 0.3]))
    model.write_csv(tmp_path, [1e3], [-110.0], normal, normal, [(40, 0.3512), (130.0, 0.2781)])
    assert (tmp_path / "amplitude_rm.csv").read_text() == "rm_ohm,amp_mv\n40,351.20\n130,278.10\n"


def test_load_frequency_from_the_reactance():
    built = model.Model(lossless(), flat_regulator(), 1e-6, {"normal": straight_table()})
    ppm, load = built.load_ppm("normal", 0.3)
    total = -1 / (W * built.impedance(GM_CRIT).imag)
    assert abs(ppm - 1e6 * model.CM / (2 * total)) < 0.01
    assert abs(load - (total - model.C0)) < 1e-18


def test_fundamental_of_a_sine_on_a_ramp():
    f = model_runs.F0
    t = np.linspace(0, 16 / f, 3201)
    v = 0.8 + 2e3 * t + 0.3 * np.cos(2 * np.pi * f * t - 0.5)
    phasor = model_runs.fundamental(t, v, f, 0, t[-1])
    assert abs(abs(phasor) - 0.3) < 1e-3
    assert abs(np.angle(phasor) + 0.5) < 1e-3


def test_fundamental_of_a_sine_at_every_phase_over_eight_cycles():
    # a line fitted before the sine would take up to 0.95 % of it over 8 cycles
    f = model_runs.F0
    t = np.cumsum(np.tile([0.5e-9, 0.2e-9, 0.5e-9, 0.1e-9], 1000))
    for phase in np.linspace(0, np.pi, 7):
        v = 0.8 - 4e3 * t + 0.35 * np.sin(2 * np.pi * f * t + phase)
        amplitudes = [model_runs.fundamental(t, v, f, start, start + 8 / f) for start in (20e-9, 137e-9, 301e-9)]
        assert all(abs(abs(value) - 0.35) < 0.35e-4 for value in amplitudes)
        assert all(abs(np.angle(value) - (phase - np.pi / 2)) < 1e-3 for value in amplitudes)


def test_fundamental_over_whole_cycles_on_a_coarse_step():
    # at a 2.5 ns step the samples inside a 16-cycle window span less than 16 cycles; its ends are
    # interpolated, so the window holds whole cycles
    f = model_runs.F0
    t = np.arange(0, 40 / f, 2.5e-9)
    v = 0.8 + 0.3 * np.cos(2 * np.pi * f * t - 0.5)
    start = 3.3e-9 + 7 / f
    phasor = model_runs.fundamental(t, v, f, start, start + 16 / f)
    assert abs(abs(phasor) - 0.3) < 3e-3
    assert abs(np.angle(phasor) + 0.5) < 1e-2


def test_window_mean_takes_the_window_ends():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 2.0, 3.0])
    assert abs(model_runs.window_mean(t, v, 0.5, 2.5) - 1.5) < 1e-12


def test_fundamental_needs_whole_cycles():
    f = model_runs.F0
    t = np.linspace(0, 10.5 / f, 2001)
    with pytest.raises(measure.MeasureError):
        model_runs.fundamental(t, np.sin(2 * np.pi * f * t), f, 0, t[-1])


def test_passive_network_from_a_y_matrix():
    w = 2 * math.pi * model_runs.F0
    y1, y2, y3, gm = 1j * w * 27e-12, 20e-6 + 1j * w * 26e-12, 1 / 150e3 + 1j * w * 5.5e-12, 6e-3
    y = np.array([[y1 + y3, -y3], [gm - y3, y2 + y3 + 80e-6]])
    passive, small_signal, from_xi, from_xo = model_runs.passive_network(y, (gm, 80e-6))
    assert abs(passive["c1"] - 27e-12) < 1e-15
    assert abs(passive["c2"] - 26e-12) < 1e-15
    assert abs(passive["c3"] - 5.5e-12) < 1e-15
    assert abs(passive["gds"] - 20e-6) < 1e-9
    assert abs(passive["rf"] - 150e3) < 1
    assert abs(small_signal - gm) < 1e-9
    assert from_xi == gm and from_xo == 80e-6


def test_steps_end_where_they_should():
    text, ends = model_runs.steps_pwl([1, 2, 3], 5.0, 3.5)
    assert text.startswith("pwl(0.0000u 1 5.0000u 1 5.2000u 2")
    assert np.allclose(ends, [5e-6, 8.5e-6, 12e-6])
    text, ends = model_runs.steps_pwl([1, 2, 3], 5.0, [3.5, 2.0])
    assert text.endswith("8.7000u 3 10.5000u 3)")
    assert np.allclose(ends, [5e-6, 8.5e-6, 10.5e-6])
    with pytest.raises(ValueError):
        model_runs.steps_pwl([1, 2, 3], 5.0, [3.5])


# held start current, then a cut from 40 to 2 uA between 260 and 340 mV
CUT_MV = [0, 100, 200, 260, 300, 340, 400]
CUT_UA = [40, 40, 40, 40, 30, 2, 0]


def test_fine_steps_only_where_the_current_falls():
    fine = model_runs.fine_amplitudes(CUT_MV, CUT_UA)
    print(f"model test: {len(fine)} fine amplitudes from {fine[0]} to {fine[-1]} mV")
    assert (fine[0], fine[-1], len(fine)) == (260, 340, 20)
    assert np.allclose(np.diff(fine[:6]), 8.0) and np.allclose(np.diff(fine[5:]), 40 / 14, atol=2e-3)
    rising = model_runs.fine_amplitudes(CUT_MV, CUT_UA[::-1])
    assert (rising[0], rising[-1]) == (100, 260)


def test_fine_steps_widen_to_their_limit():
    fine = model_runs.fine_amplitudes(CUT_MV, CUT_UA, most=10)
    assert len(fine) <= 10 and (fine[0], fine[-1]) == (260, 340)
    assert model_runs.fine_amplitudes(CUT_MV, [40] * len(CUT_MV)) == []


def test_fine_steps_dwell_longer_after_a_jump():
    assert model_runs.fine_lengths([260, 268, 276, 330, 335]) == [3.0, 3.0, 4.0, 3.0]


def test_filter_timed_on_the_largest_fall_above_the_floor():
    assert model_runs.filter_step([40, 40, 30, 2, 0]) == 2
    assert model_runs.filter_step([40, 35, 20, 10]) == 2
    assert model_runs.filter_step([40, 30, 25, 10]) == 3
    assert model_runs.filter_step([40, 40, 39.5, 0, 0]) == 3
    with pytest.raises(measure.MeasureError, match="never falls"):
        model_runs.filter_step([10, 10, 20, 30])
    with pytest.raises(measure.MeasureError, match="never falls"):
        model_runs.filter_step([40, 39.9, 39.8, 39.7])


def test_fine_points_replace_the_coarse_ones():
    coarse = [(0, 1e-4, 40e-6), (300, 0.2995, 30e-6), (340, 0.3398, 2e-6)]
    fine = [(320, 0.3199, 15e-6), (300, 0.2999, 30.5e-6)]
    points = model_runs.merged_table(coarse, fine)
    assert [point[1] for point in points] == [1e-4, 0.2999, 0.3199, 0.3398]
    assert [point[2] for point in points] == [40e-6, 30.5e-6, 15e-6, 2e-6]


def test_step_time_of_a_first_order_filter():
    f = model_runs.F0
    t = np.arange(0, 20e-6, 0.5e-9)
    step = 5e-6 + model_runs.RAMP_US * 1e-6 / 2
    current = 30e-6 - 5e-6 * np.where(t > step, 1 - np.exp(-(t - step) / 1.5e-6), 0)
    current = current + 1e-6 * np.sin(2 * np.pi * f * t)
    assert abs(model_runs.step_time(t, current, 5e-6, 19.9e-6) - 1.5e-6) < 0.1e-6


def test_noise_parts_of_a_summary():
    white, flicker, resistors, skipped = model_runs.noise_parts((CASES / "model_noise_parts.txt").read_text())
    assert abs(white - (3e-9 ** 2 + 1e-9 ** 2 + 0.5e-9 ** 2)) < 1e-22
    assert abs(flicker - 2e-9 ** 2) < 1e-22
    assert abs(resistors - 0.5e-9 ** 2) < 1e-22
    assert skipped == []


def test_noise_parts_leave_out_a_nan_switch():
    text = (CASES / "model_noise_parts.txt").read_text()
    text += "onoise.m.xcore.x9.msky130_fd_pr__nfet_01v8 = -nan\nonoise.m.xcore.x9.msky130_fd_pr__nfet_01v8.id = -nan\n"
    white, _, _, skipped = model_runs.noise_parts(text)
    assert skipped == ["onoise.m.xcore.x9.msky130_fd_pr__nfet_01v8.id"]
    assert abs(white - (3e-9 ** 2 + 1e-9 ** 2 + 0.5e-9 ** 2)) < 1e-22


def test_noise_parts_must_add_to_the_total():
    text = (CASES / "model_noise_parts.txt").read_text().replace("onoise_spectrum = 3.7749172176e-09", "onoise_spectrum = 7.7e-09")
    with pytest.raises(measure.MeasureError):
        model_runs.noise_parts(text)


def test_noise_parts_without_a_total_fail():
    text = (CASES / "model_noise_parts.txt").read_text().replace("onoise_spectrum", "inoise_other")
    with pytest.raises(measure.MeasureError):
        model_runs.noise_parts(text)


def fake_growth(monkeypatch, zero_mv, slope=-20.0):
    """Whole-circuit runs that settle 1.5 % above their start, with a straight growth rate."""
    calls = []

    def growth_point(name, start_mv, rm):
        amplitude = 1.015 * start_mv
        calls.append(amplitude)
        return amplitude, slope * (amplitude - zero_mv)

    monkeypatch.setattr(model.osc, "growth_point", growth_point)
    return calls


def test_transistor_zero_in_the_bracket(monkeypatch):
    calls = fake_growth(monkeypatch, 300.0)
    zero, points = model.transistor_amplitude(298.0)
    assert abs(zero - 300.0) < 1e-6
    assert len(calls) == 2


def test_transistor_zero_past_the_bracket(monkeypatch):
    for zero_mv in (330.0, 270.0):
        calls = fake_growth(monkeypatch, zero_mv)
        zero, _ = model.transistor_amplitude(300.0)
        assert abs(zero - zero_mv) < 1e-6
        assert len(calls) == 3


def test_transistor_zero_far_from_the_model(monkeypatch):
    calls = fake_growth(monkeypatch, 105.0, slope=-5.0)
    zero, _ = model.transistor_amplitude(306.0)
    assert abs(zero - 105.0) < 1e-6
    assert len(calls) <= model.TRANSISTOR_RUNS


def test_next_run_halves_where_the_secant_points_below_zero():
    # rates of the swapped-SCREEN case at ss_n40C_1v62, where the secant points below 0 mV
    assert model.next_amplitude([(292.1, -3264.0), (144.8, -1759.0)]) == pytest.approx(72.4)
    assert model.next_amplitude([(400.0, 900.0), (500.0, 2000.0)]) > 500.0
    with pytest.raises(measure.MeasureError):
        model.next_amplitude([(45.0, -1000.0), (90.0, -2000.0)])


def test_transistor_zero_that_never_comes_fails(monkeypatch):
    monkeypatch.setattr(model.osc, "growth_point", lambda name, start, rm: (start, 500.0))
    with pytest.raises((measure.MeasureError, model.spice.SimulationError)):
        model.transistor_amplitude(300.0)
