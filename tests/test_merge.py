"""Merging parallel fingers of an extracted netlist"""

import pytest

from xosc import merge, probes

# Three fingers of one device, one of them turned, a finger of another length and one on another gate.
EXTRACTED = """* xosc_core, extracted by Magic
.subckt xosc_core XO gate VSS
X0 XO gate xn1 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=2 ps=20 w=5 l=0.35
X1 xn1 gate XO VSS sky130_fd_pr__nfet_01v8 ad=4 pd=40 as=8 ps=80 w=5 l=0.35
X2 XO gate xn1 VSS sky130_fd_pr__nfet_01v8 ad=16 pd=160 as=32 ps=320 w=5 l=0.35
X3 XO gate xn1 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.5
X4 XO VSS xn1 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.35
X5 gate XO sky130_fd_pr__cap_mim_m3_1 l=25 w=25
Cw0 XO VSS 1.5e-15
Cw1 XO gate 2e-15
Cw2 XO gate 0.25f
Cw3 gate xn1 0.5e-15
Cw4 xn1 VSS 0.1e-15
.ends xosc_core
"""


def transistor(text, name):
    return next(line for line in text.splitlines() if line.split()[0] == name)


def parameters(line):
    return dict(field.split("=") for field in line.split()[6:])


def test_parallel_fingers_become_one_device():
    text = merge.merged(EXTRACTED)
    assert len(probes.transistors(probes.logical_lines(text))) == 3
    line = transistor(text, "X0")
    assert line.split()[1:6] == ["XO", "gate", "xn1", "VSS", "sky130_fd_pr__nfet_01v8"]
    values = parameters(line)
    assert values["w"] == "15" and values["nf"] == "3" and values["l"] == "0.35"


def test_turned_finger_gives_its_areas_to_the_other_side():
    values = parameters(transistor(merge.merged(EXTRACTED), "X0"))
    assert float(values["ad"]) == pytest.approx(1 + 8 + 16)
    assert float(values["as"]) == pytest.approx(2 + 4 + 32)
    assert float(values["pd"]) == pytest.approx(10 + 80 + 160)
    assert float(values["ps"]) == pytest.approx(20 + 40 + 320)


def test_other_length_or_gate_stays_apart():
    text = merge.merged(EXTRACTED)
    assert parameters(transistor(text, "X3"))["nf"] == "1"
    assert parameters(transistor(text, "X4"))["w"] == "5"


def test_other_lines_are_kept():
    text = merge.merged(EXTRACTED)
    assert "X5 gate XO sky130_fd_pr__cap_mim_m3_1 l=25 w=25" in text
    assert "Cw0 XO VSS 1.5e-15" in text
    assert "Cw1 XO gate 2e-15" in text
    assert "Cw4 xn1 VSS 0.1e-15" in text
    assert text.index("X0 XO gate") < text.index(".ends xosc_core")


def test_small_couplings_fold_to_ground_at_both_ends():
    text = merge.merged(EXTRACTED)
    folded = {line.split()[1]: float(line.split()[3]) for line in text.splitlines() if line.startswith("Cfold")}
    assert "Cw2" not in text and "Cw3" not in text
    assert folded == pytest.approx({"XO": 0.25e-15, "gate": 0.75e-15, "xn1": 0.5e-15})
    assert all(line.split()[2] == "VSS" for line in text.splitlines() if line.startswith("Cfold"))


def test_couplings_can_all_be_kept():
    text = merge.merged(EXTRACTED, fold_below=0.0)
    assert "Cfold" not in text
    assert all(name in text for name in ("Cw0", "Cw1", "Cw2", "Cw3", "Cw4"))
    assert text.count("sky130_fd_pr__nfet_01v8") == 3


def test_folding_without_a_ground_port_fails():
    with pytest.raises(merge.MergeError, match="no VSS port"):
        merge.merged(EXTRACTED.replace(".subckt xosc_core XO gate VSS", ".subckt xosc_core XO gate GND"))


def test_number_reads_scale_suffixes():
    assert merge.number("1.5u") == pytest.approx(1.5e-6)
    assert merge.number("2meg") == pytest.approx(2e6)
    assert merge.number("0.35") == pytest.approx(0.35)
    with pytest.raises(merge.MergeError):
        merge.number("5um")


def test_garbled_lines_fail():
    with pytest.raises(merge.MergeError, match="NAME D G S B"):
        merge.merged(EXTRACTED.replace("X0 XO gate xn1 VSS", "X0 XO gate VSS"))
    with pytest.raises(merge.MergeError, match="several fingers"):
        merge.merged(EXTRACTED.replace("w=5 l=0.5", "w=5 l=0.5 nf=2"))
    with pytest.raises(merge.MergeError, match="w and l"):
        merge.merged(EXTRACTED.replace("w=5 l=0.5", "l=0.5"))
    with pytest.raises(merge.MergeError, match="continuation"):
        merge.merged(EXTRACTED.replace(" w=5 l=0.5", "\n+ w=5 l=0.5"))
    with pytest.raises(merge.MergeError, match="after the last .ends"):
        merge.merged(EXTRACTED.replace(".ends xosc_core\n", ""))


def test_main_fails_on_a_missing_netlist(tmp_path):
    assert merge.main([str(tmp_path / "absent.spice"), str(tmp_path / "merged.spice")]) == 1
    assert not (tmp_path / "merged.spice").exists()


def test_main_writes_the_merged_netlist(tmp_path):
    source = tmp_path / "xosc_core.spice"
    source.write_text(EXTRACTED)
    assert merge.main([str(source), str(tmp_path / "merged" / "xosc_core.spice")]) == 0
    assert "nf=3" in (tmp_path / "merged" / "xosc_core.spice").read_text()
