"""CLK edge check against crystal cycles"""

import math

import numpy as np
import pytest

from xosc import edges_post, measure

PERIOD = 62.83e-9


def waves(drop=None, glitch=None, cycles=200, step=0.1e-9):
    t = np.arange(0, cycles * PERIOD, step)
    xi = 0.8 + 0.02 * np.sin(2 * math.pi * t / PERIOD)
    clk = np.where(np.sin(2 * math.pi * (t - 3e-9) / PERIOD) > 0, 1.8, 0.0)
    if drop is not None:
        clk[(t > drop * PERIOD) & (t < (drop + 1) * PERIOD)] = 0.0
    if glitch is not None:
        clk[(t > (glitch + 0.2) * PERIOD) & (t < (glitch + 0.25) * PERIOD)] = 0.0
    return t, xi, clk


def test_clean_clock_misses_nothing():
    missing, cycles, amplitude = edges_post.missing_edges(*waves(), 1.8)
    assert abs(amplitude - 20.0) < 0.5
    assert missing == 0
    assert cycles > 100


@pytest.mark.parametrize("where", [100, 150])
def test_dropped_pulse_is_caught(where):
    missing, _, _ = edges_post.missing_edges(*waves(drop=where), 1.8)
    assert missing >= 1


def test_glitch_is_caught():
    missing, _, _ = edges_post.missing_edges(*waves(glitch=120), 1.8)
    assert missing >= 1


def test_still_clock_is_caught():
    t, xi, clk = waves()
    missing, _, _ = edges_post.missing_edges(t, xi, np.zeros_like(clk), 1.8)
    assert missing >= 100


def test_flat_input_fails():
    t, xi, clk = waves()
    with pytest.raises(measure.MeasureError):
        edges_post.missing_edges(t, np.full_like(xi, 0.8), clk, 1.8)


def test_garbled_file_reports_the_file_not_the_supply(tmp_path, monkeypatch, capsys):
    (tmp_path / "edges.txt").write_text("0 0.8 0 0\nnot numbers\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert edges_post.main([]) == 1
    error = capsys.readouterr().err
    assert "not a number row" in error
    assert "SIGNOFF_VDD" not in error


def test_missing_supply_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert edges_post.main([]) == 1


def test_window_start_leaves_out_earlier_cycles():
    missing, cycles, _ = edges_post.missing_edges(*waves(drop=100), 1.8, 120 * PERIOD)
    assert missing == 0
    assert 70 < cycles < 82
    missing, _, _ = edges_post.missing_edges(*waves(drop=150), 1.8, 120 * PERIOD)
    assert missing >= 1


def test_main_reads_the_window_start(tmp_path, monkeypatch, capsys):
    t, xi, clk = waves(drop=100)
    np.savetxt(tmp_path / "edges.txt", np.column_stack([t, xi, t, clk]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert edges_post.main(["--from-us", f"{120 * PERIOD * 1e6}"]) == 0
    assert "missing_edges = 0" in capsys.readouterr().out
    assert edges_post.main([]) == 0
    assert "missing_edges = 0" not in capsys.readouterr().out
