"""Kit rules on the cell netlists"""

from pathlib import Path

import pytest

from xosc.probes import logical_lines

ROOT = Path(__file__).resolve().parent.parent
CELLS = sorted((ROOT / "cells").glob("*.sp"))
CASES = Path(__file__).parent / "cases"

KIT_RESISTOR = "sky130_fd_pr__res_high_po"
KIT_WIDTHS_UM = (0.35, 0.69, 1.41, 2.85, 5.73)


def parameters(fields):
    values = {}
    for field in fields:
        if "=" in field:
            name, value = field.split("=", 1)
            values[name.lower()] = value
    return values


def subcircuits(paths):
    names = set()
    for path in paths:
        for line in logical_lines(path.read_text()):
            fields = line.split()
            if fields[0].lower() == ".subckt":
                names.add(fields[1].lower())
    return names


def problems(path, own):
    """Every instance in path that breaks a kit rule, as text."""
    found = []
    for line in logical_lines(path.read_text()):
        fields = line.split()
        if not fields[0].lower().startswith("x"):
            continue
        positional = [field for field in fields if "=" not in field]
        model = positional[-1].lower()
        values = parameters(fields)

        # resistor widths
        if model == KIT_RESISTOR:
            if "w" not in values:
                found.append(f"{fields[0]}: res_high_po without w (the model's default is off the kit widths)")
                continue
            try:
                width = float(values["w"])
            except ValueError:
                found.append(f"{fields[0]}: w={values['w']} is not a number")
                continue
            if not any(abs(width - kit) < 1e-6 for kit in KIT_WIDTHS_UM):
                found.append(f"{fields[0]}: res_high_po w={width:g} is not a kit width")

        # multipliers on own subcircuits
        if model in own and "m" in values:
            found.append(f"{fields[0]}: m={values['m']} on {model}")
    return found


def test_cells_exist():
    print(f"checking {len(CELLS)} cell netlists")
    assert CELLS, "no cells/*.sp to check"


@pytest.mark.parametrize("path", CELLS, ids=lambda path: path.name)
def test_cell_follows_kit_rules(path):
    found = problems(path, subcircuits(CELLS))
    assert not found, "\n".join(found)


def test_every_core_resistor_is_seen():
    path = ROOT / "cells" / "xosc_core.sp"
    seen = [line for line in logical_lines(path.read_text()) if KIT_RESISTOR in line.split()]
    raw = [line for line in path.read_text().splitlines() if KIT_RESISTOR in line and not line.lstrip().startswith("*")]
    print(f"{len(seen)} res_high_po instances in xosc_core")
    assert len(seen) == len(raw) == 14


def test_bad_netlist_is_rejected():
    path = CASES / "bad_cells.sp"
    found = problems(path, subcircuits([path]))
    print("\n".join(found))
    assert len(found) == 3
    assert any(line.startswith("XR2:") and "w=0.5" in line for line in found)
    assert any(line.startswith("XR3:") and "without w" in line for line in found)
    assert any(line.startswith("XLOAD:") and "m=2" in line for line in found)
    assert not any(line.startswith(("XR1:", "XLOADS:")) for line in found)


def test_garbled_continuation_fails():
    with pytest.raises(ValueError):
        logical_lines("+ w=0.69 l=10\n")
