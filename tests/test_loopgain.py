"""Loop gain known answers"""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from xosc import loopgain, measure

CASES = Path(__file__).parent / "cases"


def analytic_loop(freq):
    s = 2j * math.pi * freq
    first = 1e-3 / (1 / 100e3 + s * 10e-12)
    second = 1e-3 / (1 / 20e3 + 1 / 30e3 + s * 3e-12)
    return first * second


def run_injection(folder, vac, iac):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = (CASES / "loop_two_pole.sp").read_text().replace("VAC", vac).replace("IAC", iac)
    (folder / "loop.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        pytest.fail(result.stdout[-2000:])
    data = measure.read_wrdata(folder / "loop.txt", 9)
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5], data[:, 7] + 1j * data[:, 8]


def test_return_ratio_of_loaded_two_pole_loop(tmp_path):
    freq, v_a, v_b, _ = run_injection(tmp_path, "1", "0")
    _, _, _, i_probe = run_injection(tmp_path, "0", "1")
    loop = loopgain.return_ratio(v_a, v_b, i_probe)
    expected = analytic_loop(freq)
    assert np.max(np.abs(loop / expected - 1)) < 1e-3
    margin, crossover = loopgain.phase_margin(freq, loop)
    margin_expected, crossover_expected = loopgain.phase_margin(freq, expected)
    print(f"phase margin {margin:.2f} deg at {crossover:.4g} Hz")
    assert abs(margin - margin_expected) < 0.2
    assert abs(crossover / crossover_expected - 1) < 0.01
    plain_ratio = -v_a / v_b
    assert np.max(np.abs(plain_ratio / expected - 1)) > 0.05


def test_phase_margin_of_single_pole():
    freq = np.logspace(2, 8, 601)
    loop = 1000 / (1 + 1j * freq / 1e3)
    margin, crossover = loopgain.phase_margin(freq, loop)
    assert abs(margin - 90.06) < 0.1
    assert abs(crossover / 1e6 - 1) < 0.01


def test_phase_margin_refuses_swapped_sign():
    freq = np.logspace(2, 8, 601)
    with pytest.raises(measure.MeasureError, match="not positive"):
        loopgain.phase_margin(freq, -1000 / (1 + 1j * freq / 1e3))


def test_phase_margin_refuses_a_loop_that_starts_in_quadrature():
    freq = np.logspace(2, 8, 601)
    with pytest.raises(measure.MeasureError, match="not positive"):
        loopgain.phase_margin(freq, -1j * 1000 / (1 + 1j * freq / 1e3))


def test_phase_margin_without_crossover_fails():
    freq = np.logspace(2, 4, 21)
    with pytest.raises(measure.MeasureError):
        loopgain.phase_margin(freq, 1000 / (1 + 1j * freq / 1e9))
    with pytest.raises(measure.MeasureError):
        loopgain.phase_margin(freq, 0.5 / (1 + 1j * freq / 1e3))


# loop break in the core netlist

SCHEMATIC = """* core
.subckt xosc_core XI XO ICORE SCREEN SCREEN_B VDD VSS
XMSENSE tail sense mirror VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2
XMREF out ref mirror VSS sky130_fd_pr__nfet_01v8 w=2 l=1
.ends xosc_core
"""

CORE = """* cells
.subckt xosc_other a b
XMSENSE a sense b b sky130_fd_pr__nfet_01v8 w=1 l=1
.ends xosc_other
.subckt xosc_core XI XO ICORE SCREEN SCREEN_B VDD VSS
XMSENSE tail sense mirror VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XMREF out ref mirror VSS sky130_fd_pr__nfet_01v8 w=2 l=1
.ends xosc_core
"""


# Extraction renumbers the fingers and may turn one around.
EXTRACTED = """* cells
.subckt xosc_core XI XO ICORE SCREEN SCREEN_B VDD VSS
X0 tail sense mirror VSS sky130_fd_pr__nfet_01v8 w=1 l=1
X1 out ref mirror VSS sky130_fd_pr__nfet_01v8 w=2 l=1
X2 mirror sense tail VSS sky130_fd_pr__nfet_01v8 w=1 l=1
Cw0 sense VSS 2e-15
.ends xosc_core
"""


def test_break_moves_only_the_sense_gate():
    from xosc import loops
    text = loops.break_loop(CORE, SCHEMATIC)
    assert "XMSENSE tail sense_loop mirror VSS" in text
    assert "XMSENSE a sense b b" in text
    assert "Vprobe sense_loop sense dc 0 ac {probe_v}" in text
    core = text[text.index(".subckt xosc_core"):]
    assert core.index("Vprobe") < core.index(".ends xosc_core")


def test_break_moves_every_extracted_finger():
    from xosc import loops
    text = loops.break_loop(EXTRACTED, SCHEMATIC)
    assert "X0 tail sense_loop mirror VSS" in text
    assert "X2 mirror sense_loop tail VSS" in text
    assert "X1 out ref mirror VSS" in text
    assert "Cw0 sense VSS" in text
    assert text.count("Vprobe sense_loop sense") == 1


def test_break_without_sense_device_fails():
    from xosc import loops
    with pytest.raises(loops.SimulationError):
        loops.break_loop(CORE.replace("XMSENSE tail sense", "XMSENSE tail other"), SCHEMATIC)
    with pytest.raises(loops.SimulationError):
        loops.break_loop(EXTRACTED.replace("sense mirror", "other mirror").replace("mirror sense", "mirror other"), SCHEMATIC)
    with pytest.raises(loops.SimulationError):
        loops.break_loop(CORE, SCHEMATIC.replace("XMSENSE", "XMINPUT"))


REGULATOR_SCHEMATIC = """* regulator
.subckt xosc_reg XI IBIAS ICORE ENABLE VDD VSS
XMva VD VX VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
XMvc VB VD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2
.ends xosc_reg
"""

REGULATOR = """* cells
.subckt xosc_reg XI IBIAS ICORE ENABLE VDD VSS
X4 vd vx VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
X9 vb vd VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2
.ends xosc_reg
"""


def test_break_moves_the_vgsr_gate_only():
    from xosc import loops
    text = loops.break_loop(REGULATOR, REGULATOR_SCHEMATIC, loops.LOOPS["vgsr"])
    assert "X9 vb vd_loop VSS VSS" in text
    assert "X4 vd vx VSS VSS" in text
    assert text.count("Vprobe vd_loop vd dc 0 ac {probe_v}") == 1
    with pytest.raises(loops.SimulationError):
        loops.break_loop(REGULATOR.replace("X9 vb vd", "X9 vb vx"), REGULATOR_SCHEMATIC, loops.LOOPS["vgsr"])
