"""Pin capacitance of the extracted macro"""

from pathlib import Path

import pytest

from xosc import pins, probes

CASE = Path(__file__).parent / "cases" / "pins_top.spice"


def test_each_pair_adds_up_from_either_side():
    by_net = pins.capacitance_by_net(CASE)
    assert by_net["xi"]["vss"] == pytest.approx(160.56e-15)
    assert by_net["vss"]["xi"] == by_net["xi"]["vss"]
    assert by_net["xi"]["xo"] == pytest.approx(0.14e-15)


def test_totals_take_every_other_net():
    by_net = pins.capacitance_by_net(CASE)
    assert sum(by_net["xi"].values()) == pytest.approx((0.14 + 160.56 + 450) * 1e-15)
    assert sum(by_net["xo"].values()) == pytest.approx((0.14 + 32.8245 + 5.3) * 1e-15)


def test_other_subcircuits_and_self_capacitance_are_left_out():
    by_net = pins.capacitance_by_net(CASE)
    assert "a" not in by_net and "y" not in by_net
    assert "vss" not in by_net["vss"]
    assert set(by_net["cmp_out"]) == {"vss"}


def test_garbled_capacitor_fails(tmp_path):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(".subckt xosc_top XI XO\nCw0 XI 1e-15\n.ends\n")
    with pytest.raises(probes.ProbeError, match="two nets and a value"):
        pins.capacitance_by_net(netlist)


def test_missing_cell_fails(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(".subckt xosc_core XI XO\nCw0 XI XO 1e-15\n.ends\n")
    with pytest.raises(probes.ProbeError, match="no complete subcircuit xosc_top"):
        pins.capacitance_by_net(netlist)


def test_main_prints_the_pin_figures(tmp_path, monkeypatch, capsys):
    for name, value in (("SIGNOFF_HEADER", "header.sp"), ("SIGNOFF_NETLIST", str(CASE)), ("SIGNOFF_DIR", str(tmp_path))):
        monkeypatch.setenv(name, value)
    assert pins.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert "xi_pf = 0.6107" in lines
    assert "xo_pf = 0.0383" in lines
    assert "xixo_pf = 0.00014" in lines


def test_main_fails_outside_signoff_and_without_pins(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert pins.main() == 1
    netlist = tmp_path / "no_pins.spice"
    netlist.write_text(".subckt xosc_top XI XO\nCw0 VDD VSS 1e-15\n.ends\n")
    for name, value in (("SIGNOFF_HEADER", "header.sp"), ("SIGNOFF_NETLIST", str(netlist)), ("SIGNOFF_DIR", str(tmp_path))):
        monkeypatch.setenv(name, value)
    assert pins.main() == 1
