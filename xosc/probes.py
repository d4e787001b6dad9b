"""Device probes that survive extraction"""

import argparse
import dataclasses
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TRANSISTOR_MODEL = re.compile(r"sky130_fd_pr__[np]fet_\w+", re.IGNORECASE)


class ProbeError(ValueError):
    """A device that cannot be found in a netlist."""


@dataclasses.dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str


def logical_lines(text):
    """Netlist lines with comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s\$\s|;", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ProbeError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(text, cell):
    """Lines of the first definition of a subcircuit, which is the one that ngspice keeps."""
    body, inside = [], False
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == cell.lower():
            inside = True
        elif inside and keyword.startswith(".ends"):
            return body
        elif inside:
            body.append(line)
    raise ProbeError(f"no complete subcircuit {cell} in the netlist")


def transistors(lines):
    """The kit's MOSFETs among subcircuit lines, as instances of the model subcircuit."""
    found = []
    for line in lines:
        fields = line.split()
        if not fields[0].lower().startswith("x"):
            continue
        words = [field for field in fields[1:] if "=" not in field]
        if not words or not TRANSISTOR_MODEL.fullmatch(words[-1]):
            continue
        if len(words) != 5:
            raise ProbeError(f"a transistor needs four nets: {line}")
        drain, gate, source, body, model = (word.lower() for word in words)
        found.append(Transistor(fields[0].lower(), drain, gate, source, body, model))
    return found


@dataclasses.dataclass(frozen=True)
class Flat:
    """A cell instance that a flat extraction of the level above holds directly."""
    path: str
    holder: str
    instance: str
    ports: dict

    def net(self, name):
        return self.ports.get(name, f"{self.instance}_{name}")


def instances(lines):
    """Instance name to subcircuit and nets, over the lines of one level."""
    found = {}
    for line in lines:
        fields = line.split()
        words = [field.lower() for field in fields[1:] if "=" not in field]
        if fields[0].lower().startswith("x") and words:
            found[fields[0].lower()] = (words[-1], words[:-1])
    return found


def top_level(text):
    """Netlist lines outside every subcircuit."""
    lines, depth = [], 0
    for line in logical_lines(text):
        keyword = line.split()[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword.startswith(".ends"):
            depth -= 1
        elif depth == 0:
            lines.append(line)
    return lines


def placement(netlist_text, path, cell, schematic_text):
    """Where the netlist keeps the devices of the cell at the instance path.

    None where the path leads to an instance of the cell. Where the level above is a flat
    extraction with no such instance, its devices are that level's, with the ports on the nets
    that the level's schematic (cells/LEVEL.sp) gives them and any other net n of instance x1
    named x1_n.
    """
    *outer, instance = path.lower().split(".")
    lines, holder = top_level(netlist_text), None
    for name in outer:
        if name not in instances(lines):
            return None
        holder = instances(lines)[name][0]
        lines = subcircuit(netlist_text, holder)
    if holder is None or instance in instances(lines):
        return None
    level = (ROOT / "cells" / f"{holder}.sp").read_text()
    placed = instances(subcircuit(level, holder)).get(instance)
    if placed is None or placed[0] != cell.lower():
        raise ProbeError(f"the schematic of {holder} has no instance {instance} of {cell}")
    header = next(line.split() for line in logical_lines(schematic_text)
                  if line.split()[0].lower() == ".subckt" and line.split()[1].lower() == cell.lower())
    ports = [port.lower() for port in header[2:] if "=" not in port]
    if len(ports) != len(placed[1]):
        raise ProbeError(f"instance {instance} of {holder} does not give {cell} its {len(ports)} ports")
    return Flat(".".join(outer), holder, instance, dict(zip(ports, placed[1])))


def fingers(netlist_text, cell, devices, schematic_text, flat=None):
    """The netlist's transistors that make up some schematic devices.

    Extraction keeps model, gate and body, and the names of the nets that it could match or
    that are labelled, but not device names, finger counts or which side is the drain. Devices
    that are every transistor of their model, gate and body are found by those three alone. Any
    others are found by their pair of channel nets as well. With flat, the devices are looked up
    in the level above, where other blocks share the ports, so only an inner gate is enough.
    """
    schematic = transistors(subcircuit(schematic_text, cell))
    if flat is not None:
        schematic = [dataclasses.replace(one, drain=flat.net(one.drain), gate=flat.net(one.gate),
                                         source=flat.net(one.source), body=flat.net(one.body))
                     for one in schematic]
    wanted = []
    for device in [devices] if isinstance(devices, str) else devices:
        named = [one for one in schematic if one.name == device.lower()]
        if len(named) != 1:
            raise ProbeError(f"the schematic of {cell} has no transistor {device}")
        if named[0].drain == named[0].source:
            raise ProbeError(f"{device} has its drain and source on one net, so its fingers cannot be told apart")
        wanted.append(named[0])
    netlist = transistors(subcircuit(netlist_text, cell if flat is None else flat.holder))

    # whole groups, by model, gate and body
    groups = {(one.model, one.gate, one.body) for one in wanted}
    if len(groups) == 1:
        key = groups.pop()
        alone = flat is None or key[1] not in flat.ports.values()
        if alone and {one.name for one in schematic if (one.model, one.gate, one.body) == key} == {one.name for one in wanted}:
            found = [one for one in netlist if (one.model, one.gate, one.body) == key and one.drain != one.source]
            if not found:
                raise ProbeError(f"no transistor has the model, gate and body of {devices}")
            return found

    # single devices, by their channel nets too
    found = []
    for one in wanted:
        channel = {one.drain, one.source}
        same = [other for other in netlist
                if (other.model, other.gate, other.body) == (one.model, one.gate, one.body) and {other.drain, other.source} == channel]
        if not same:
            raise ProbeError(f"no transistor of {cell} has the nets of {one.name.upper()} "
                             f"(gate {one.gate}, channel {one.drain} {one.source})")
        found += same
    return found


def rewired(netlist_text, cell, found, move, closing):
    """Copy of the netlist in which move(fields) reconnects each found finger of cell.

    move returns the finger's fields with one terminal on a new net, or raises. The closing
    lines go in just before the cell's .ends, where they join the new net back.
    """
    names = {transistor.name.lower() for transistor in found}
    inside = done = False
    moved = 0
    out = []
    for line in netlist_text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == cell and not done
        if inside and fields and fields[0].lower() in names:
            line = " ".join(move(fields))
            moved += 1
        if inside and fields and fields[0].lower().startswith(".ends"):
            out.extend(closing)
            inside, done = False, True
        out.append(line)
    if moved != len(names):
        raise ProbeError(f"moved {moved} of the {len(names)} fingers in {cell}")
    return "\n".join(out) + "\n"


def vector(path, transistor, parameter):
    """ngspice's name of a parameter of a transistor inside the instance path (xtop.xcore)."""
    return f"@m.{path}.{transistor.name}.m{transistor.model}[{parameter}]".lower()


def expression(path, found, parameter):
    """Sum of a parameter over fingers, as one ngspice expression without spaces.

    BSIM4 reports id, gm and gds in the orientation that it picks itself from the terminal
    voltages, so a finger that extraction turned around needs no sign.
    """
    return "(" + "+".join(vector(path, transistor, parameter) for transistor in found) + ")"


def script(netlist_text, path, cell, requests, schematic_text):
    """An ngspice script that sets NAME to the expression and NAME_vectors to the vectors of each request.

    A request is NAME=DEVICE:PARAMETER, where DEVICE may be several joined by +.
    """
    lines = ["*ng_script", ".control"]
    flat = placement(netlist_text, path, cell, schematic_text)
    if flat is not None:
        path = flat.path
    for request in requests:
        match = re.fullmatch(r"(\w+)=([\w+]+):(\w+)", request)
        if not match:
            raise ProbeError(f"a request is NAME=DEVICE:PARAMETER, not {request!r}")
        name, devices, parameter = match.groups()
        found = fingers(netlist_text, cell, devices.split("+"), schematic_text, flat)
        vectors = " ".join(vector(path, transistor, parameter) for transistor in found)
        lines.append(f'set {name} = "{expression(path, found, parameter)}"')
        lines.append(f"set {name}_vectors = ( {vectors} )")
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 xosc/probes.py",
                                     description="ngspice script that names the fingers of schematic devices")
    parser.add_argument("script", type=Path, help="ngspice script to write")
    parser.add_argument("path", help="instance path of the cell, as xtop.xcore")
    parser.add_argument("cell", help="subcircuit that holds the devices")
    parser.add_argument("requests", nargs="+", help="NAME=DEVICE:PARAMETER")
    parser.add_argument("--netlist", type=Path, action="append", required=True,
                        help="a file that the run simulates, in the order that ngspice reads them")
    options = parser.parse_args(argv)

    # Remove the last run's script first, so that a failure here cannot leave it in place.
    options.script.unlink(missing_ok=True)
    try:
        schematic = (ROOT / "cells" / f"{options.cell}.sp").read_text()
        netlist = "\n".join(path.read_text() for path in options.netlist)
        text = script(netlist, options.path, options.cell, options.requests, schematic)
    except (OSError, ProbeError) as error:
        print(f"probes: {error}", file=sys.stderr)
        return 1
    options.script.write_text(text)
    print(f"probes: {len(options.requests)} probes of {options.cell} written to {options.script}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
