"""Device probes on schematic and extracted netlists"""

import pytest

from xosc import probes

SCHEMATIC = """* core
.subckt xosc_core XI XO ICORE VDD VSS
XMD xd1 ICORE xd0 VDD sky130_fd_pr__pfet_01v8 w=48 l=1 nf=3 $ diode
XMS1 xs1 ICORE xw1 VDD sky130_fd_pr__pfet_01v8 w=160 l=1 nf=10
XMG1 XO gate xn1 VSS sky130_fd_pr__nfet_01v8 w=120 l=0.35 nf=24
XMG2 XO gate xn2 VSS sky130_fd_pr__nfet_01v8 w=120 l=0.35 nf=24
XMSENSE xa1 sense xt1 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4
XMSHORT xd0 xd0 xd0 VDD sky130_fd_pr__pfet_01v8 w=1 l=1
.ends xosc_core
"""

# Fingers in Magic's order and orientation, with a dummy and a device of another model on the same nets.
EXTRACTED = """* xosc_core, extracted by Magic
.subckt xosc_core XI XO ICORE VDD VSS
X0 xd1 ICORE xd0 VDD sky130_fd_pr__pfet_01v8 ad=1 as=1 pd=1 ps=1 w=16 l=1
X1 xd0 ICORE xd1 VDD sky130_fd_pr__pfet_01v8 ad=1 as=1 pd=1 ps=1 w=16 l=1
X2 xs1 ICORE xw1 VDD sky130_fd_pr__pfet_01v8 w=16 l=1
X3 xd1 ICORE xd0 VDD
+ sky130_fd_pr__pfet_01v8 w=16 l=1
X4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1
X5 xd1 ICORE xd0 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1
Cw0 ICORE VSS 1.5e-15
.ends xosc_core
.subckt xosc_core XI XO ICORE VDD VSS
X9 xd1 ICORE xd0 VDD sky130_fd_pr__pfet_01v8 w=48 l=1
.ends xosc_core
"""


def names(found):
    return [transistor.name for transistor in found]


# fingers

def test_schematic_device_is_its_own_finger():
    assert names(probes.fingers(SCHEMATIC, "xosc_core", "XMD", SCHEMATIC)) == ["xmd"]


def test_extracted_fingers_are_found_by_nets_either_way_round():
    assert names(probes.fingers(EXTRACTED, "xosc_core", "xmd", SCHEMATIC)) == ["x0", "x1", "x3"]


def test_other_devices_on_the_gate_are_left_out():
    assert names(probes.fingers(EXTRACTED, "xosc_core", "XMS1", SCHEMATIC)) == ["x2"]


# Netgen cannot tell the two gain units apart, so their own nets keep the names of their places.
GAIN = """* xosc_core, extracted by Magic
.subckt xosc_core XI XO ICORE VDD VSS
X0 XO gate net_63_32 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.35
X1 net_63_32 gate XO VSS sky130_fd_pr__nfet_01v8 w=5 l=0.35
X2 XO gate net_79_97 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.35
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.35
X4 xa1 sense net_46_18 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5
X5 net_46_18 sense xa1 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5
X6 gate gate gate VSS sky130_fd_pr__nfet_01v8 w=5 l=0.35
.ends xosc_core
"""


def test_whole_group_is_found_by_gate_alone():
    assert names(probes.fingers(GAIN, "xosc_core", ["XMG1", "XMG2"], SCHEMATIC)) == ["x0", "x1", "x2"]


def test_lone_device_is_found_by_gate_alone():
    assert names(probes.fingers(GAIN, "xosc_core", "XMSENSE", SCHEMATIC)) == ["x4", "x5"]


def test_part_of_a_group_needs_its_channel_nets():
    with pytest.raises(probes.ProbeError, match="no transistor of xosc_core has the nets of XMG1"):
        probes.fingers(GAIN, "xosc_core", "XMG1", SCHEMATIC)


def test_group_leaves_out_other_gates_and_shorted_dummies():
    found = names(probes.fingers(GAIN, "xosc_core", ["XMG1", "XMG2"], SCHEMATIC))
    assert "x3" not in found and "x6" not in found and "x4" not in found


def test_missing_device_fails():
    with pytest.raises(probes.ProbeError):
        probes.fingers(EXTRACTED, "xosc_core", "XMQ", SCHEMATIC)
    with pytest.raises(probes.ProbeError, match="no transistor of xosc_core"):
        probes.fingers(EXTRACTED, "xosc_core", "XMG1", SCHEMATIC)
    with pytest.raises(probes.ProbeError, match="model, gate and body"):
        probes.fingers(EXTRACTED, "xosc_core", ["XMG1", "XMG2"], SCHEMATIC)


def test_shorted_schematic_device_fails():
    with pytest.raises(probes.ProbeError, match="drain and source"):
        probes.fingers(EXTRACTED, "xosc_core", "XMSHORT", SCHEMATIC)


def test_missing_or_open_subcircuit_fails():
    with pytest.raises(probes.ProbeError, match="no complete subcircuit"):
        probes.fingers(EXTRACTED, "xosc_reg", "XMD", SCHEMATIC)
    with pytest.raises(probes.ProbeError, match="no complete subcircuit"):
        probes.fingers(EXTRACTED.split(".ends")[0], "xosc_core", "XMD", SCHEMATIC)


def test_garbled_transistor_line_fails():
    garbled = EXTRACTED.replace("X2 xs1 ICORE xw1 VDD", "X2 xs1 ICORE VDD")
    with pytest.raises(probes.ProbeError, match="four nets"):
        probes.fingers(garbled, "xosc_core", "XMD", SCHEMATIC)


# vectors and expressions

def test_vector_name_follows_ngspice():
    transistor = probes.Transistor("x12", "xo", "gate", "xn1", "vss", "sky130_fd_pr__nfet_01v8")
    assert probes.vector("xtop.xcore", transistor, "gm") == "@m.xtop.xcore.x12.msky130_fd_pr__nfet_01v8[gm]"


def test_expression_sums_every_finger():
    found = probes.fingers(EXTRACTED, "xosc_core", "XMD", SCHEMATIC)
    assert probes.expression("xtop.xcore", found, "id") == (
        "(@m.xtop.xcore.x0.msky130_fd_pr__pfet_01v8[id]+@m.xtop.xcore.x1.msky130_fd_pr__pfet_01v8[id]"
        "+@m.xtop.xcore.x3.msky130_fd_pr__pfet_01v8[id])")


def test_script_sets_expression_and_vectors():
    text = probes.script(EXTRACTED, "xtop.xcore", "xosc_core", ["icore_id=XMD:id", "both=XMD+XMS1:gm"], SCHEMATIC)
    lines = text.splitlines()
    assert lines[:2] == ["*ng_script", ".control"] and lines[-1] == ".endc"
    assert lines[2].startswith('set icore_id = "(@m.xtop.xcore.x0.')
    assert lines[3].count("@m.") == 3
    assert lines[5].count("@m.") == 4 and "x2.m" in lines[5]


def test_script_refuses_garbled_request():
    with pytest.raises(probes.ProbeError, match="NAME=DEVICE:PARAMETER"):
        probes.script(EXTRACTED, "xtop.xcore", "xosc_core", ["icore_id XMD id"], SCHEMATIC)


# command line

def test_main_writes_script(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    script = tmp_path / "probes.ctl"
    assert probes.main([str(script), "xtop.xcore", "xosc_core", "icore_id=XMD:id", "--netlist", str(netlist)]) == 0
    assert script.read_text().startswith("*ng_script")


def test_main_takes_the_first_definition_over_several_files(tmp_path):
    first, second = tmp_path / "cells.spice", tmp_path / "run.sp"
    first.write_text("* kit cells only\n")
    second.write_text(EXTRACTED)
    script = tmp_path / "probes.ctl"
    assert probes.main([str(script), "xtop.xcore", "xosc_core", "icore_id=XMD:id",
                        "--netlist", str(first), "--netlist", str(second)]) == 0
    assert "x0.m" in script.read_text() and "x9.m" not in script.read_text()


def test_main_failure_leaves_no_script(tmp_path):
    script = tmp_path / "probes.ctl"
    script.write_text("*ng_script\n.control\nset icore_id = \"stale\"\n.endc\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED.replace("X0 xd1", "X0 xq1").replace("X1 xd0", "X1 xq0").replace("X3 xd1", "X3 xq1"))
    assert probes.main([str(script), "xtop.xcore", "xosc_core", "icore_id=XMD:id", "--netlist", str(netlist)]) == 1
    assert not script.exists()
    assert probes.main([str(script), "xtop.xcore", "xosc_core", "icore_id=XMD:id",
                        "--netlist", str(tmp_path / "absent.spice")]) == 1
    assert not script.exists()


def test_main_probes_the_schematic_of_an_unlisted_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt xosc_reg XI IBIAS ICORE ENABLE VDD VSS\n.ends xosc_reg\n")
    deck = tmp_path / "run.sp"
    deck.write_text("* deck with its own copy of the core\n.include cells.spice\n" + (probes.ROOT / "cells/xosc_core.sp").read_text())
    script = tmp_path / "probes.ctl"
    assert probes.main([str(script), "xtop.xcore", "xosc_core", "icore_id=XMD:id",
                        "--netlist", str(netlist), "--netlist", str(deck)]) == 0
    assert "@m.xtop.xcore.xmd.msky130_fd_pr__pfet_01v8[id]" in script.read_text()


# flat macro

# A flat extraction of the level above, with the block schematics that the deck still includes.
FLAT = """* xosc_top, extracted by Magic
.subckt xosc_top XI XO ICORE VDD VSS
X0 XO xcore_gate xcore_xn1 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.35
X1 net_63_32 xcore_gate XO VSS sky130_fd_pr__nfet_01v8 w=5 l=0.35
X2 xcore_xd1 ICORE xcore_xd0 VDD sky130_fd_pr__pfet_01v8 w=16 l=1
X3 xreg_n ICORE xreg_m VDD sky130_fd_pr__pfet_01v8 w=16 l=1
X4 xcore_xs1 ICORE xcore_xw1 VDD sky130_fd_pr__pfet_01v8 w=16 l=1
.ends xosc_top
xtop xi xo icore vdd 0 xosc_top
""" + SCHEMATIC

TOP = """* top
.subckt xosc_top XI XO ICORE VDD VSS
xcore XI XO ICORE VDD VSS xosc_core
xreg ICORE VDD VSS xosc_reg
.ends xosc_top
"""


@pytest.fixture
def top_schematic(tmp_path, monkeypatch):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "xosc_top.sp").write_text(TOP)
    monkeypatch.setattr(probes, "ROOT", tmp_path)
    return tmp_path / "cells" / "xosc_top.sp"


def test_flat_level_above_holds_the_fingers(top_schematic):
    text = probes.script(FLAT, "xtop.xcore", "xosc_core", ["gain=XMG1+XMG2:gm", "unit=XMG1:gm"], SCHEMATIC)
    lines = text.splitlines()
    assert lines[2] == 'set gain = "(@m.xtop.x0.msky130_fd_pr__nfet_01v8[gm]+@m.xtop.x1.msky130_fd_pr__nfet_01v8[gm])"'
    assert lines[4] == 'set unit = "(@m.xtop.x0.msky130_fd_pr__nfet_01v8[gm])"'


def test_flat_ports_take_the_nets_of_the_level_above(top_schematic):
    flat = probes.placement(FLAT, "xtop.xcore", "xosc_core", SCHEMATIC)
    assert (flat.path, flat.holder, flat.net("icore"), flat.net("gate")) == ("xtop", "xosc_top", "icore", "xcore_gate")


def test_flat_group_on_a_port_gate_needs_the_channel_nets(top_schematic):
    flat = probes.placement(FLAT, "xtop.xcore", "xosc_core", SCHEMATIC)
    assert names(probes.fingers(FLAT, "xosc_core", ["XMD", "XMS1"], SCHEMATIC, flat)) == ["x2", "x4"]


def test_instance_in_the_netlist_is_not_flat(top_schematic):
    hierarchical = TOP + "xtop xi xo icore vdd 0 xosc_top\n" + SCHEMATIC
    assert probes.placement(hierarchical, "xtop.xcore", "xosc_core", SCHEMATIC) is None
    assert probes.placement(EXTRACTED, "xtop.xcore", "xosc_core", SCHEMATIC) is None


def test_flat_level_without_the_instance_fails(top_schematic):
    top_schematic.write_text(TOP.replace("xcore XI XO ICORE VDD VSS xosc_core\n", ""))
    with pytest.raises(probes.ProbeError, match="no instance xcore of xosc_core"):
        probes.placement(FLAT, "xtop.xcore", "xosc_core", SCHEMATIC)
