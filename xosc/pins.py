"""Pin capacitance of the extracted macro"""

import os
import sys
from collections import defaultdict
from pathlib import Path

from xosc import merge, probes, spice

CELL = "xosc_top"


def capacitance_by_net(path, cell=CELL):
    """Extracted capacitance of each net of the cell to each other net, in F, as {net: {other: F}}.

    Net names are lower case. Only the capacitor lines of the cell count, so the devices' own
    capacitance, which their models hold, is left out.
    """
    by_net = defaultdict(lambda: defaultdict(float))
    for line in probes.subcircuit(Path(path).read_text(), cell):
        fields = line.split()
        if not fields[0].lower().startswith("c"):
            continue
        words = [field for field in fields[1:] if "=" not in field]
        if len(words) != 3:
            raise probes.ProbeError(f"a capacitor needs two nets and a value: {line}")
        first, second = words[0].lower(), words[1].lower()
        value = merge.number(words[2])
        if first != second:
            by_net[first][second] += value
            by_net[second][first] += value
    return {net: dict(others) for net, others in by_net.items()}


def main():
    missing = spice.missing_environment("pins")
    if missing:
        print(missing, file=sys.stderr)
        return 1
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    try:
        by_net = capacitance_by_net(netlist)
    except (OSError, ValueError) as error:
        print(f"pins: {error}", file=sys.stderr)
        return 1
    for net in ("xi", "xo"):
        if net not in by_net:
            print(f"pins: {CELL} in {netlist} has no capacitance on {net.upper()}", file=sys.stderr)
            return 1
    print(f"pins: {sum(len(others) for others in by_net.values()) // 2} net pairs of {CELL} in {netlist}")
    print(f"xi_pf = {sum(by_net['xi'].values()) * 1e12:.4f}")
    print(f"xo_pf = {sum(by_net['xo'].values()) * 1e12:.4f}")
    print(f"xixo_pf = {by_net['xi'].get('xo', 0.0) * 1e12:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
