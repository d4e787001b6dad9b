"""zcore post-processing"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def write_sweep(path, resistance):
    rows = []
    for index in range(11):
        freq = 15.85e6 + index * 13e3
        rows.append(f"{freq:.6e} {resistance + index * 0.1:.6e} {-1000.0 + index:.6e}")
    path.write_text("\n".join(rows) + "\n")


def run_post(folder):
    return subprocess.run([sys.executable, "-m", "xosc.zcore_post"], cwd=ROOT, capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


def test_figures_from_sweeps(tmp_path):
    write_sweep(tmp_path / "zcore_normal.txt", -400.0)
    write_sweep(tmp_path / "zcore_screen.txt", -130.0)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert abs(float(figures["rneg_ohm"]) - 399.5) < 0.1
    assert abs(float(figures["screen_ratio"]) - 129.5 / 399.5) < 1e-3


def test_missing_sweep_fails(tmp_path):
    write_sweep(tmp_path / "zcore_normal.txt", -400.0)
    assert run_post(tmp_path).returncode != 0


def test_garbled_sweep_fails(tmp_path):
    write_sweep(tmp_path / "zcore_normal.txt", -400.0)
    (tmp_path / "zcore_screen.txt").write_text("15.9e6 -130 nan-ish\n")
    assert run_post(tmp_path).returncode != 0
