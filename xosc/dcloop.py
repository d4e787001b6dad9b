"""Phase margin of the core's DC loop"""

import argparse
import math
import os
import sys
from pathlib import Path

from xosc import loopgain, measure, probes, spice

BREAK_DEVICE = "XMSENSE"
BREAK_NET = "sense"


SimulationError = spice.SimulationError


def break_loop(netlist_text, schematic_text):
    """Copy of the netlist with the DC loop opened at the sense amplifier's gate.

    Only the gates of BREAK_DEVICE's fingers move to a new net, which a zero-volt probe
    and a current probe join back to the filter, so the circuit is unchanged
    at every operating point. The fingers are found by their nets, since extraction
    renumbers them.
    """
    def move(fields):
        if len(fields) < 6 or fields[2].lower() != BREAK_NET:
            raise SimulationError(f"{fields[0]} of {BREAK_DEVICE} does not have its gate on {BREAK_NET}: {' '.join(fields)}")
        fields[2] = f"{BREAK_NET}_loop"
        return fields

    closing = [f"Vprobe {BREAK_NET}_loop {BREAK_NET} dc 0 ac {{probe_v}}",
               f"Iprobe 0 {BREAK_NET}_loop dc 0 ac {{probe_i}}"]
    try:
        found = probes.fingers(netlist_text, "xosc_core", BREAK_DEVICE, schematic_text)
        return probes.rewired(netlist_text, "xosc_core", found, move, closing)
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


def simulate(folder, netlist, name, probe_v, probe_i, icore_ua=None):
    body = f".param probe_v={probe_v} probe_i={probe_i}\n"
    control = f"""ac dec 40 10 100meg
wrdata {name}.txt v(xtop.xcore.{BREAK_NET}) v(xtop.xcore.{BREAK_NET}_loop) i(v.xtop.xcore.vprobe)"""
    title = f"xosc DC loop injection, voltage {probe_v}, current {probe_i}"
    print(f"dcloop: running {name}", flush=True)
    if icore_ua is None:
        deck = spice.top_deck(title, netlist, body, control)
    else:
        deck = core_deck(f"{title}, ICORE {icore_ua:g} uA", netlist, body, control, icore_ua)
    spice.run(folder, name, deck)
    data = measure.read_wrdata(folder / f"{name}.txt", 9)
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5], data[:, 7] + 1j * data[:, 8]


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m xosc.dcloop", description="phase margin of the core's DC loop")
    parser.add_argument("--icore", type=float, help="feed the core alone with this ICORE in uA instead of the regulator")
    options = parser.parse_args(argv)
    if options.icore is not None and not options.icore > 0:
        parser.error("--icore must be a positive current in uA")
    return options


def main(argv=None):
    options = arguments(argv)
    problem = spice.missing_environment("dcloop")
    if problem:
        print(problem, file=sys.stderr)
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        netlist = folder / "cells_broken.spice"
        schematic = (spice.ROOT / "cells" / "xosc_core.sp").read_text()
        netlist.write_text(break_loop(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), schematic))
        freq, v_driven, v_input, _ = simulate(folder, netlist, "inject_voltage", 1, 0, options.icore)
        _, _, _, i_probe = simulate(folder, netlist, "inject_current", 0, 1, options.icore)
        loop = loopgain.return_ratio(v_driven, v_input, i_probe)
        margin, crossover = loopgain.phase_margin(freq, loop)
    except (SimulationError, measure.MeasureError, OSError) as error:
        print(f"dcloop: {error}", file=sys.stderr)
        return 1
    print(f"dc_gain_db = {20 * math.log10(abs(loop[0])):.2f}")
    print(f"crossover_khz = {crossover / 1e3:.3f}")
    print(f"pm_deg = {margin:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
