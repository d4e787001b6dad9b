"""Top-level wiring of the extracted macro against the estimates"""

import argparse
import re
import sys
from pathlib import Path

from xosc import merge, pins, probes

BLOCKS = ("xosc_core", "xosc_reg", "xosc_cmp")
ESTIMATE = re.compile(r"^Cwire_\w+$", re.IGNORECASE)


def ports(text, cell):
    """Port names of a subcircuit, in order."""
    for line in probes.logical_lines(text):
        fields = line.split()
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1].lower() == cell.lower():
            return [field.lower() for field in fields[2:] if "=" not in field]
    raise probes.ProbeError(f"no subcircuit {cell}")


def top_level(schematic):
    """Every net of the instances with its block ports as {net: [(block, port)]}, and the estimates
    as {(net, other): F}."""
    text = Path(schematic).read_text()
    block_ports = {}
    for block in BLOCKS:
        path = Path(schematic).parent / f"{block}.sp"
        block_ports[block] = ports(path.read_text(), block)
    joined, estimates = {}, {}
    for line in probes.subcircuit(text, "xosc_top"):
        fields = line.split()
        words = [field for field in fields if "=" not in field]
        if fields[0].lower().startswith("x"):
            for net in words[1:-1]:
                joined.setdefault(net.lower(), [])
        if fields[0].lower().startswith("x") and words[-1] in block_ports:
            for net, port in zip(words[1:-1], block_ports[words[-1]]):
                joined[net.lower()].append((words[-1], port))
        elif ESTIMATE.match(fields[0]):
            first, second = fields[1].lower(), fields[2].lower()
            estimates[(first, second)] = merge.number(fields[3])
    return joined, estimates


def total(by_net, net, other=None):
    others = by_net.get(net, {})
    return others.get(other, 0.0) if other else sum(others.values())


def rows(macro, blocks, joined, estimates):
    """(net, other, estimate, macro, blocks' own, top-level share) in F for every estimated or joined net."""
    table = []
    nets = sorted((set(joined) | {first for first, _ in estimates}) - {"vdd", "vss"})
    for net in nets:
        pairs = [(first, second) for first, second in estimates if first == net]
        to_ground = [pair for pair in pairs if pair[1] == "vss"]
        estimate = sum(estimates[pair] for pair in to_ground) if to_ground else None
        own = sum(total(blocks[block], port) for block, port in joined.get(net, []))
        table.append((net, None, estimate, total(macro, net), own, total(macro, net) - own))
        for pair in pairs:
            if pair[1] == "vss":
                continue
            other = pair[1]
            own = 0.0
            for block, port in joined.get(net, []):
                for other_block, other_port in joined.get(other, []):
                    if other_block == block:
                        own += total(blocks[block], port, other_port)
            table.append((net, other, estimates[pair], total(macro, net, other), own, total(macro, net, other) - own))
    return table


def femto(value):
    value *= 1e15
    return f"{value:.1f} fF" if abs(value) >= 1 else f"{value:.3f} fF"


def report(table):
    lines = ["| net | estimate | macro | blocks' own | top level | top level over estimate |",
             "|---|---|---|---|---|---|"]
    for net, other, estimate, macro, own, share in table:
        name = f"{net.upper()}-{other.upper()}" if other else net
        if estimate:
            ratio = f"{share / estimate:.2f}"
        else:
            ratio = "no estimate"
        estimate_text = femto(estimate) if estimate is not None else ""
        lines.append(f"| {name} | {estimate_text} | {femto(macro)} | {femto(own)} | {femto(share)} | {ratio} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m xosc.wiring",
                                     description="Compare the top-level wiring of the extracted macro with cells/xosc_top.sp.")
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"),
                        help="folder of xosc_top.spice and the blocks' own extractions")
    parser.add_argument("--schematic", type=Path, default=Path("cells/xosc_top.sp"))
    options = parser.parse_args(argv)
    try:
        joined, estimates = top_level(options.schematic)
        macro = pins.capacitance_by_net(options.extracted / "xosc_top.spice")
        blocks = {block: pins.capacitance_by_net(options.extracted / f"{block}.spice", block) for block in BLOCKS}
    except (OSError, ValueError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    print(f"wiring: {len(estimates)} estimates in {options.schematic}, macro and blocks from {options.extracted}",
          file=sys.stderr)
    print(report(rows(macro, blocks, joined, estimates)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
