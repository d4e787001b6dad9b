"""Screen counter through the stock OpenROAD flow"""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow" / "counter"
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
STAGE_LIMIT = 900
LIBERTY_DIR = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"

# Each corner is the worse of its two temperatures
CORNERS = {
    "slow": ("sky130_fd_sc_hd__ss_100C_1v60.lib", "sky130_fd_sc_hd__ss_n40C_1v60.lib"),
    "fast": ("sky130_fd_sc_hd__ff_n40C_1v95.lib", "sky130_fd_sc_hd__ff_100C_1v95.lib"),
}


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path} ({error.strerror})") from None


def drc_violations(text):
    """Violations listed in a detailed-route DRC report."""
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not line.startswith((" ", "\t")):
            raise FlowError(f"unreadable DRC report line: {line.strip()!r}")
    return count


def antenna_violations(log):
    """Net violations of the last check_antennas in a route log."""
    found = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", log)
    if not found:
        raise FlowError("no check_antennas result (ANT-0002) in the route log")
    return int(found[-1])


def route_violations(log):
    """DRC violations that detailed routing reported last."""
    found = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", log)
    if not found:
        raise FlowError("no violation count (DRT-0199) in the route log")
    return int(found[-1])


def worst_slacks(text):
    """Worst setup and hold slack in ns from report_worst_slack."""
    slacks = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"expected one 'worst slack {kind}' line, found {len(found)}")
        try:
            slacks[kind] = float(found[0])
        except ValueError:
            raise FlowError(f"unreadable slack: {found[0]!r}") from None
        if found[0].lower() in ("inf", "-inf", "nan", "+inf"):
            raise FlowError(f"no constrained path for {kind} slack ({found[0]})")
    return slacks["max"], slacks["min"]


def corner_slacks(text):
    """Worst setup and hold slack from a timing log that has no error or warning.

    A warning fails too, because an SDC object that matches nothing or an
    unconstrained endpoint (check_setup) would otherwise leave a path untimed.
    """
    problem = re.search(r"^(\[(ERROR|WARNING) [A-Z]+-\d+\].*|Error:.*|Warning:.*)$", text, re.MULTILINE)
    if problem:
        raise FlowError(f"timing log reports {problem.group(0).strip()!r}")
    return worst_slacks(text)


def design_area(text):
    """Cell area in um^2 from report_design_area."""
    found = re.findall(r"^Design area ([\d.]+) um\^2", text, re.MULTILINE)
    if not found:
        raise FlowError("no 'Design area' line in the final report")
    return float(found[-1])


def cell_count(text):
    """Instances, fill and taps excluded, from report_cell_usage."""
    found = re.findall(r"^\s*Total\s+(\d+)\s+[\d.]+", text, re.MULTILINE)
    if not found:
        raise FlowError("no cell usage total in the final report")
    total = int(found[-1])
    for kind in ("Fill cell", "Tap cell"):
        match = re.findall(rf"^\s*{kind}\s+(\d+)\s+[\d.]+", text, re.MULTILINE)
        if match:
            total -= int(match[-1])
    return total


def run_logged(command, log_path, environment=None, cwd=None):
    """Run a command with its output in log_path and fail on a non-zero exit."""
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment,
                                    cwd=cwd, timeout=STAGE_LIMIT)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} ran past {STAGE_LIMIT} s, see {log_path}") from None
    if result.returncode != 0:
        tail = "".join(read_text(log_path).splitlines(True)[-20:])
        sys.stderr.write(tail)
        raise FlowError(f"{' '.join(command[:2])} failed with exit code {result.returncode}, see {log_path}")


def run_flow(folder):
    """Synthesis to routed layout, one make target at a time."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name an OpenROAD-flow-scripts flow folder")
    work = folder / "orfs"

    # Start clean, since make would keep stages older than a changed source
    shutil.rmtree(work, ignore_errors=True)

    for stage in STAGES:
        started = time.monotonic()
        print(f"counter_flow: make {stage}", flush=True)
        command = ["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}", f"WORK_HOME={work}",
                   "NUM_CORES=2", stage]
        run_logged(command, folder / f"make_{stage}.log")
        print(f"counter_flow: {stage} took {time.monotonic() - started:.0f} s", flush=True)
    return work


def time_corner(folder, results, name, liberty):
    """Worst setup and hold slack of the routed design with one Liberty file."""
    environment = dict(os.environ)
    environment.update({
        "COUNTER_ODB": str(results / "6_final.odb"),
        "COUNTER_SPEF": str(results / "6_final.spef"),
        "COUNTER_SDC": str(FLOW_DIR / "constraint.sdc"),
        "COUNTER_LIBERTY": str(LIBERTY_DIR / liberty),
    })
    for key in ("COUNTER_ODB", "COUNTER_SPEF", "COUNTER_LIBERTY"):
        if not Path(environment[key]).is_file():
            raise FlowError(f"missing {environment[key]}")
    log_path = folder / f"timing_{name}_{Path(liberty).stem}.log"
    run_logged(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW_DIR / "time_corner.tcl")],
               log_path, environment)
    try:
        return corner_slacks(read_text(log_path))
    except FlowError as error:
        raise FlowError(f"{error}, see {log_path}") from None


def main():
    started = time.monotonic()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "counter_flow")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        work = run_flow(folder)
        results = work / "results" / "sky130hd" / "xosc_counter" / "base"
        reports = work / "reports" / "sky130hd" / "xosc_counter" / "base"
        logs = work / "logs" / "sky130hd" / "xosc_counter" / "base"

        # Count routing and antenna violations
        route_log = read_text(logs / "5_2_route.log")
        drc = max(route_violations(route_log), drc_violations(read_text(reports / "5_route_drc.rpt")))
        antennas = antenna_violations(route_log)
        print(f"counter_flow: {drc} routing DRC and {antennas} antenna violations", flush=True)

        # Time the routed design one Liberty file at a time
        slacks = {}
        for name, libraries in CORNERS.items():
            worst = []
            for liberty in libraries:
                setup, hold = time_corner(folder, results, name, liberty)
                print(f"counter_flow: {Path(liberty).stem}: setup {setup:.3f} ns, hold {hold:.3f} ns", flush=True)
                worst.append(min(setup, hold))
            slacks[name] = min(worst)

        final_report = read_text(logs / "6_report.log")
        cells = cell_count(final_report)
        area = design_area(final_report)
    except FlowError as error:
        print(f"counter_flow: {error}", file=sys.stderr)
        return 1

    print(f"counter_flow: wall time {time.monotonic() - started:.0f} s", flush=True)
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.1f}")
    print(f"violations = {drc + antennas}")
    print(f"slack_slow_ns = {slacks['slow']:.3f}")
    print(f"slack_fast_ns = {slacks['fast']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
