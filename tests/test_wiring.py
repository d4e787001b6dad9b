"""Top-level wiring against the estimates"""

from pathlib import Path

import pytest

from xosc import wiring

CASES = Path(__file__).parent / "cases" / "wiring"


def table():
    joined, estimates = wiring.top_level(CASES / "xosc_top.sp")
    macro = wiring.pins.capacitance_by_net(CASES / "extracted" / "xosc_top.spice")
    blocks = {block: wiring.pins.capacitance_by_net(CASES / "extracted" / f"{block}.spice", block)
              for block in wiring.BLOCKS}
    return {(net, other): rest for net, other, *rest in wiring.rows(macro, blocks, joined, estimates)}


def test_top_level_share_is_the_macro_less_the_blocks():
    estimate, macro, own, share = table()[("xi", None)]
    assert estimate == pytest.approx(30e-15)
    assert macro == pytest.approx(150.3e-15)
    assert own == pytest.approx(110.1e-15)
    assert share == pytest.approx(40.2e-15)


def test_pin_to_pin_coupling_counts_blocks_with_both_ports():
    estimate, macro, own, share = table()[("xi", "xo")]
    assert estimate == pytest.approx(2e-15)
    assert own == pytest.approx(0.1e-15)
    assert share == pytest.approx(0.2e-15)


def test_a_net_shared_by_two_blocks_adds_both_shares():
    _, macro, own, share = table()[("icore", None)]
    assert own == pytest.approx(55e-15)
    assert share == pytest.approx(20e-15)


def test_nets_without_estimate_are_listed():
    rows = table()
    assert rows[("clk", None)][0] is None
    assert rows[("clk", None)][3] == pytest.approx(6e-15)
    assert ("vss", None) not in rows


def test_missing_extraction_fails(capsys):
    assert wiring.main(["--extracted", str(CASES / "none"), "--schematic", str(CASES / "xosc_top.sp")]) == 1
    assert "No such file" in capsys.readouterr().err
