"""Corner grid"""

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("grid", ROOT / "sweeps" / "grid.py")
grid = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(grid)

LOCKED = [
    {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27},
    {"name": "ss_n40C_1v62", "process": "ss", "vdd": 1.62, "temp": -40, "res": "high", "cap": "high"},
    {"name": "ff_125C_1v98", "process": "ff", "vdd": 1.98, "temp": 125, "res": "low", "cap": "low"},
]


def test_every_combination_once():
    points = grid.grid(LOCKED)
    assert len(points) == 40
    assert len({point[0] for point in points}) == 40
    assert len({point[1:5] for point in points}) == 40


def test_locked_corners_keep_their_names():
    points = {point[0]: point for point in grid.grid(LOCKED)}
    assert points["ss_n40C_1v62"][1:6] == ("ss", 1.62, -40, "high", True)
    assert points["ff_125C_1v98"][1:6] == ("ff", 1.98, 125, "low", True)
    assert "ss_n40C_1v62_rchigh" not in points
    assert points["ss_n40C_1v62_rclow"][5] is False
    assert points["fs_125C_1v62_rchigh"][1:5] == ("fs", 1.62, 125, "high")


def test_committed_grid_is_current(tmp_path, monkeypatch):
    committed = grid.OUTPUT.read_text()
    monkeypatch.setattr(grid, "OUTPUT", tmp_path / "xosc_grid.toml")
    assert grid.main() == 0
    assert (tmp_path / "xosc_grid.toml").read_text() == committed
