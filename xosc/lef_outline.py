"""Obstructions over a macro's whole outline in its LEF"""

import re
import sys
from pathlib import Path

ROUTING = ("li1", "met1", "met2", "met3", "met4", "met5")
CLEARANCE = {"met5": 1.6}
DEFAULT_CLEARANCE = 0.4
NOTE = "# obstructions over the whole outline, less the pins, added by python3 -m xosc.lef_outline"


class LefError(ValueError):
    pass


def pins(text):
    """Pin rectangles by layer, as {layer: [(x0, y0, x1, y1)]}."""
    found = {}
    for block in re.findall(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        layer = None
        for line in block[1].splitlines():
            words = line.replace(";", " ").split()
            if words[:1] == ["LAYER"]:
                layer = words[1]
            elif words[:1] == ["RECT"] and layer:
                found.setdefault(layer, []).append(tuple(float(word) for word in words[1:5]))
    return found


def outline_less(width, height, cuts):
    """Rectangles that cover the outline less the cuts, band by band."""
    xs = sorted({0.0, width} | {min(max(x, 0.0), width) for cut in cuts for x in (cut[0], cut[2])})
    ys = sorted({0.0, height} | {min(max(y, 0.0), height) for cut in cuts for y in (cut[1], cut[3])})
    rects = []
    for y0, y1 in zip(ys, ys[1:]):
        run = None
        for x0, x1 in zip(xs, xs[1:]):
            cut = any(c[0] < x1 and c[2] > x0 and c[1] < y1 and c[3] > y0 for c in cuts)
            if not cut and run is None:
                run = x0
            if cut and run is not None:
                rects.append((run, y0, x0, y1))
                run = None
        if run is not None:
            rects.append((run, y0, width, y1))
    return rects


def obstructed(text):
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.M)
    if not size:
        raise LefError("no SIZE in the LEF")
    if NOTE in text:
        raise LefError("the LEF has its outline obstructions already")
    width, height = float(size.group(1)), float(size.group(2))
    by_layer = pins(text)
    lines = []
    for layer in ROUTING:
        clearance = CLEARANCE.get(layer, DEFAULT_CLEARANCE)
        cuts = [(x0 - clearance, y0 - clearance, x1 + clearance, y1 + clearance)
                for x0, y0, x1, y1 in by_layer.get(layer, [])]
        lines.append(f"      LAYER {layer} ;")
        lines += [f"        RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;" for x0, y0, x1, y1 in outline_less(width, height, cuts)]
    marker = re.search(r"^\s*OBS\s*$", text, re.M)
    if not marker:
        raise LefError("no OBS section in the LEF")
    text = text[:marker.end()] + "\n" + "\n".join(lines) + text[marker.end():]
    first, rest = text.split("\n", 1)
    return f"{first}\n{NOTE}\n{rest}"


def main(argv=None):
    paths = sys.argv[1:] if argv is None else argv
    if len(paths) != 1:
        print("usage: python3 -m xosc.lef_outline MACRO.lef", file=sys.stderr)
        return 2
    path = Path(paths[0])
    try:
        path.write_text(obstructed(path.read_text()))
    except (OSError, LefError) as error:
        print(f"lef_outline: {path}: {error}", file=sys.stderr)
        return 1
    print(f"lef_outline: {path} obstructed over its outline on {', '.join(ROUTING)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
