"""Figures of the regulation bench"""

import pytest

from xosc import measure, regulation


def settled(amplitude, gate, drive, margin, overshoot=0.1):
    figures = {"amp_mv": amplitude, "gate_mv": gate, "drive_uw": drive, "vds_margin_v": margin,
               "xo_min_v": 0.3, "xo_max_v": 1.1, "final_gap_pct": 0.01, "tail_tau_us": 11.0}
    if overshoot is not None:
        figures.update({"overshoot_pct": overshoot, "hunting_cycles": 0})
    return figures


STRONG = settled(330.0, 310.0, 41.5, 0.21)
WEAK = settled(300.0, 282.0, 78.0, 0.35)


def test_names_carry_the_crystal():
    assert regulation.named(50.0, "amp_mv") == "amp_rm50_mv"
    assert regulation.named(115.0, "vds_margin_v") == "vds_margin_rm115_v"


def test_known_spread():
    assert regulation.spread_pct(330.0, 300.0) == pytest.approx(100 * 30 / 315)
    assert regulation.spread_pct(300.0, 330.0) == pytest.approx(-100 * 30 / 315)


def test_figures_of_both_crystals():
    printed = regulation.figures_of({50.0: STRONG, 115.0: WEAK})
    print(printed)
    assert printed == {
        "amp_rm50_mv": 330.0, "gate_rm50_mv": 310.0, "drive_rm50_uw": 41.5, "vds_margin_rm50_v": 0.21,
        "final_gap_rm50_pct": 0.01, "tail_tau_rm50_us": 11.0, "overshoot_rm50_pct": 0.1, "hunting_rm50_cycles": 0,
        "amp_rm115_mv": 300.0, "gate_rm115_mv": 282.0, "drive_rm115_uw": 78.0, "vds_margin_rm115_v": 0.35,
        "final_gap_rm115_pct": 0.01, "tail_tau_rm115_us": 11.0, "overshoot_rm115_pct": 0.1, "hunting_rm115_cycles": 0,
        "spread_pct": pytest.approx(100 * 30 / 315),
    }


def test_an_unsettled_run_prints_no_overshoot_or_hunting():
    printed = regulation.figures_of({50.0: STRONG, 115.0: settled(300.0, 282.0, 78.0, 0.35, overshoot=None)})
    assert "overshoot_rm50_pct" in printed and "hunting_rm50_cycles" in printed
    assert "overshoot_rm115_pct" not in printed and "hunting_rm115_cycles" not in printed
    assert "final_gap_rm115_pct" in printed


def test_spread_takes_the_lower_rm_first_in_either_order():
    forward = regulation.figures_of({50.0: STRONG, 115.0: WEAK})
    backward = regulation.figures_of({115.0: WEAK, 50.0: STRONG})
    assert forward == backward
    swapped = regulation.figures_of({50.0: WEAK, 115.0: STRONG})
    assert swapped["spread_pct"] == pytest.approx(-100 * 30 / 315)


def test_missing_figure_fails():
    partial = {key: value for key, value in WEAK.items() if key != "vds_margin_v"}
    with pytest.raises(measure.MeasureError):
        regulation.figures_of({50.0: STRONG, 115.0: partial})


def test_one_crystal_or_a_bad_amplitude_fails():
    with pytest.raises(measure.MeasureError):
        regulation.figures_of({50.0: STRONG})
    with pytest.raises(measure.MeasureError):
        regulation.figures_of({50.0: STRONG, 115.0: settled(0.0, 282.0, 78.0, 0.35)})


def test_outside_signoff_it_refuses_to_run(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert regulation.main() == 2
