"""Phase margin of the IP's feedback loops"""

import argparse
import dataclasses
import math
import os
import sys
from pathlib import Path

from xosc import loopgain, measure, probes, spice


@dataclasses.dataclass(frozen=True)
class Loop:
    cell: str
    instance: str
    device: str
    net: str
    about: str


# The DC loop opens at its sense amplifier's gate. The VGS/R loop opens at XMvc's gate on VD,
# which the cut's threshold follows.
LOOPS = {
    "dc": Loop("xosc_core", "xcore", "XMSENSE", "sense", "the core's DC loop"),
    "vgsr": Loop("xosc_reg", "xreg", "XMvc", "vd", "the regulator's VGS/R loop"),
}


SimulationError = spice.SimulationError


def break_loop(netlist_text, schematic_text, loop=LOOPS["dc"]):
    """Copy of the netlist with the loop opened at its device's gate.

    Only the gates of the device's fingers move to a new net, which a zero-volt probe
    and a current probe join back to the old one, so the circuit is unchanged
    at every operating point. The fingers are found by their nets, since extraction
    renumbers them.
    """
    def move(fields):
        if len(fields) < 6 or fields[2].lower() != loop.net:
            raise SimulationError(f"{fields[0]} of {loop.device} does not have its gate on {loop.net}: {' '.join(fields)}")
        fields[2] = f"{loop.net}_loop"
        return fields

    closing = [f"Vprobe {loop.net}_loop {loop.net} dc 0 ac {{probe_v}}",
               f"Iprobe 0 {loop.net}_loop dc 0 ac {{probe_i}}"]
    try:
        found = probes.fingers(netlist_text, loop.cell, loop.device, schematic_text)
        return probes.rewired(netlist_text, loop.cell, found, move, closing)
    except probes.ProbeError as error:
        raise SimulationError(str(error)) from None


def core_deck(title, netlist, body, control, icore_ua):
    """The core alone in the fixture, with ICORE fed from the bench in place of the regulator.

    A wrapper named like the top level keeps the probe paths of the whole-circuit deck.
    """
    wrapper = """.subckt xosc_core_alone XI XO ICORE VDD VSS
xcore XI XO ICORE VSS VDD VDD VSS xosc_core
.ends xosc_core_alone"""
    fixture = spice.core_alone("xtop xi xo icore vdd 0 xosc_core_alone", f"dc {icore_ua:g}u")
    return spice.block_deck(title, f"{wrapper}\n{fixture}\n\n{body}", control, netlist=netlist)


def simulate(folder, netlist, loop, name, probe_v, probe_i, icore_ua=None):
    body = f".param probe_v={probe_v} probe_i={probe_i}\n"
    node = f"xtop.{loop.instance}.{loop.net}"
    control = f"""ac dec 40 10 100meg
wrdata {name}.txt v({node}) v({node}_loop) i(v.xtop.{loop.instance}.vprobe)"""
    title = f"xosc {loop.about} injection, voltage {probe_v}, current {probe_i}"
    print(f"loops: running {name}", flush=True)
    if icore_ua is None:
        deck = spice.top_deck(title, netlist, body, control)
    else:
        deck = core_deck(f"{title}, ICORE {icore_ua:g} uA", netlist, body, control, icore_ua)
    spice.run(folder, name, deck)
    data = measure.read_wrdata(folder / f"{name}.txt", 9)
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5], data[:, 7] + 1j * data[:, 8]


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m xosc.loops", description="phase margin of a feedback loop of the IP")
    parser.add_argument("loop", choices=sorted(LOOPS), help="dc: the core's DC loop; vgsr: the regulator's VGS/R loop")
    parser.add_argument("--icore", type=float, help="feed the core alone with this ICORE in uA instead of the regulator (dc only)")
    options = parser.parse_args(argv)
    if options.icore is not None and not options.icore > 0:
        parser.error("--icore must be a positive current in uA")
    if options.icore is not None and options.loop != "dc":
        parser.error("--icore applies to the core's DC loop only")
    return options


def main(argv=None):
    options = arguments(argv)
    loop = LOOPS[options.loop]
    problem = spice.missing_environment("loops")
    if problem:
        print(problem, file=sys.stderr)
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        netlist = folder / "cells_broken.spice"
        schematic = (spice.ROOT / "cells" / f"{loop.cell}.sp").read_text()
        netlist.write_text(break_loop(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), schematic, loop))
        freq, v_driven, v_input, _ = simulate(folder, netlist, loop, "inject_voltage", 1, 0, options.icore)
        _, _, _, i_probe = simulate(folder, netlist, loop, "inject_current", 0, 1, options.icore)
        gain = loopgain.return_ratio(v_driven, v_input, i_probe)
        margin, crossover = loopgain.phase_margin(freq, gain)
    except (SimulationError, measure.MeasureError, OSError) as error:
        print(f"loops: {error}", file=sys.stderr)
        return 1
    print(f"dc_gain_db = {20 * math.log10(abs(gain[0])):.2f}")
    print(f"crossover_khz = {crossover / 1e3:.3f}")
    print(f"pm_deg = {margin:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
