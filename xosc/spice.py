"""ngspice runs of the whole circuit"""

import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# bench crystal, as in benches/crystal.sp
LM, CM, RM = 10e-3, 10e-15, 100.0

# estimated pin loads of the blocks that a core-alone deck leaves out
BLOCK_LOADS = """Cblocks_xi xi 0 0.45p
Cblocks_xo xo 0 0.06p
Cblocks_pins xi xo 0.01p"""


class SimulationError(RuntimeError):
    pass


def missing_environment(bench):
    """Name the first signoff variable that a command bench lacks, or None."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if name not in os.environ:
            return f"{bench}: {name} is not set; run this bench through signoff"
    return None


def block_deck(title, body, control, sparse=False, netlist=None):
    """A deck of blocks of the simulated netlist, without the top level."""
    option = ".option sparse\n" if sparse else ".option method=trap\n"
    return f"""{title}
.include {os.environ["SIGNOFF_HEADER"]}
.include {netlist or os.environ["SIGNOFF_NETLIST"]}

{body}
{option}.control
set num_threads=1
{control}
quit
.endc
.end
"""


def core_alone(instance, icore):
    """The fixture of a core-alone deck around one instance line, ICORE fed from the bench through 10 Mohm."""
    return f""".include {ROOT}/benches/fixture.sp
{instance}
Vsup vsup 0 {{vdd}}
Vref vref 0 {{vdd}}
Ibias vref ibias 0
Rclk clk 0 1meg
Iicore icore 0 {icore}
Ricore icore 0 10meg
{BLOCK_LOADS}"""


def top_deck(title, netlist, body, control, rm=RM):
    """A deck of xosc_top in the bench fixture, with the bench's own lines and control block."""
    return f"""{title}
.param rm={rm:g}
.include {os.environ["SIGNOFF_HEADER"]}
.include {netlist}
.include {ROOT}/cells/xosc_top.sp
.include {ROOT}/benches/fixture.sp

xtop xi xo screen ibias clk vdd 0 xosc_top
Vsup vsup 0 {{vdd}}
Vref vref 0 {{vdd}}
Ibias vref ibias 10u
Rscreen screen 0 100

{body}
.option method=trap
.control
set num_threads=1
{control}
quit
.endc
.end
"""


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(folder, name, text):
    """Write the deck NAME.sp in folder, run it and return its CPU seconds, failing on any ngspice error."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    start = child_cpu_seconds()
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    cpu = child_cpu_seconds() - start
    log_text = (folder / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*(error|fatal)", log_text, re.IGNORECASE | re.MULTILINE):
        raise SimulationError(f"ngspice failed in {name}; see {folder / (name + '.log')}")
    return cpu
