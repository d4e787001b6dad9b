"""Parallel fingers of an extracted netlist as one device"""

import argparse
import re
import sys
from pathlib import Path

from xosc import probes

AREAS = ("ad", "as", "pd", "ps")

# A diffusion parameter belongs to one terminal, so it follows that terminal when a finger is turned.
TURNED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}

# Couplings under 1 fF are folded into capacitances to ground at both ends. They were three fifths
# of Magic's capacitors and most of the extra run time, and folding them moved XI by 0.02 mV in an
# 18 us run at tt.
FOLD_BELOW_F = 1e-15
GROUND = "VSS"


class MergeError(ValueError):
    """A netlist that cannot be merged."""


def number(text):
    """A SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", text.lower())
    if not match:
        raise MergeError(f"not a number: {text!r}")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
             "a": 1e-18, None: 1.0}[match[2]]
    return float(match[1]) * scale


def transistor_line(line):
    """(name, nets, model, parameters) of a kit MOSFET line, or None for any other line."""
    fields = line.split()
    if not fields or not fields[0].lower().startswith("x"):
        return None
    words = [field for field in fields[1:] if "=" not in field]
    if not words or not probes.TRANSISTOR_MODEL.fullmatch(words[-1]):
        return None
    if len(words) != 5 or any("=" not in field for field in fields[6:]):
        raise MergeError(f"a transistor line is NAME D G S B MODEL KEY=VALUE...: {line}")
    parameters = {}
    for field in fields[6:]:
        key, value = field.split("=", 1)
        parameters[key.lower()] = value
    if "w" not in parameters or "l" not in parameters:
        raise MergeError(f"a transistor needs w and l: {line}")
    if parameters.get("nf", "1") != "1" or parameters.get("m", "1") != "1":
        raise MergeError(f"a transistor that is already several fingers: {line}")
    return fields[0], words[:4], words[4], parameters


def merged(text, fold_below=FOLD_BELOW_F):
    """The netlist with each set of parallel fingers as one device of nf fingers.

    Fingers are parallel where model, gate, body, the pair of channel nets, l and w are the same.
    The merged device keeps the first finger's name and orientation, and sums w and the drain and
    source areas and perimeters. Wire couplings (Cw) under fold_below are folded to ground. Every
    other line is kept as it is.
    """
    if any(raw.lstrip().startswith("+") for raw in text.splitlines()):
        raise MergeError("continuation lines are not read; the extracted netlist has none")
    out, groups, order, folded, ports = [], {}, [], {}, []
    for raw in text.splitlines():
        fields = raw.split()
        if fields and fields[0].lower() == ".subckt":
            ports = fields[2:]
        if fields and fields[0].lower().startswith(".ends"):
            out += [_line(groups.pop(key)) for key in order]
            if folded and GROUND not in ports:
                raise MergeError(f"no {GROUND} port to fold couplings to in {raw}")
            out += [f"Cfold{n} {net} {GROUND} {farads:.6g}" for n, (net, farads) in enumerate(sorted(folded.items()))]
            order, folded = [], {}
            out.append(raw)
            continue
        if fields and fields[0].startswith("Cw") and len(fields) == 4:
            farads = number(fields[3])
            if farads < fold_below and GROUND not in fields[1:3]:
                for net in fields[1:3]:
                    folded[net] = folded.get(net, 0.0) + farads
                continue
        found = transistor_line(raw)
        if found is None:
            out.append(raw)
            continue
        name, (drain, gate, source, body), model, parameters = found
        rest = tuple(sorted((key, value) for key, value in parameters.items() if key not in AREAS))
        key = (model.lower(), gate, body, frozenset((drain, source)), rest)
        if key not in groups:
            groups[key] = {"name": name, "nets": (drain, gate, source, body), "model": model,
                           "parameters": parameters, "fingers": 0, **{area: 0.0 for area in AREAS}}
            order.append(key)
        group = groups[key]
        turned = (drain, source) != (group["nets"][0], group["nets"][2])
        for area in AREAS:
            group[TURNED[area] if turned else area] += number(parameters.get(area, "0"))
        group["fingers"] += 1
    if groups or folded:
        raise MergeError("transistors or capacitors after the last .ends")
    return "\n".join(out) + "\n"


def _line(group):
    parameters = dict(group["parameters"])
    parameters["w"] = f"{number(parameters['w']) * group['fingers']:.6g}"
    parameters["nf"] = str(group["fingers"])
    for area in AREAS:
        parameters[area] = f"{group[area]:.6g}"
    values = " ".join(f"{key}={value}" for key, value in parameters.items())
    return f"{group['name']} {' '.join(group['nets'])} {group['model']} {values}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m xosc.merge", description="merge parallel fingers of an extracted netlist")
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    parser.add_argument("--keep-couplings", action="store_true", help="fold no coupling to ground")
    options = parser.parse_args(argv)
    try:
        text = merged(options.source.read_text(), 0.0 if options.keep_couplings else FOLD_BELOW_F)
    except (OSError, MergeError) as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    options.target.parent.mkdir(parents=True, exist_ok=True)
    options.target.write_text(text)
    before = len(probes.transistors(probes.logical_lines(options.source.read_text())))
    after = len(probes.transistors(probes.logical_lines(text)))
    print(f"merge: {options.source} to {options.target}, {before} transistors as {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
