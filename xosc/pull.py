"""Pulling of the load frequency over supply and temperature"""

import math
import os
import re
import sys
from pathlib import Path

from xosc import measure, spice

LM, CM, RM = spice.LM, spice.CM, spice.RM
SUPPLIES = (1.62, 1.80, 1.98)
TEMPERATURES = (-40.0, 27.0, 125.0)
NOMINAL = (1.80, 27.0)
SEARCH_STEPS = 30


def point_deck(header_text, netlist, vdd, temp, output):
    """The core alone with its ICORE fed from the bench, searched to Re Z = -Rm at fs."""
    header_text = re.sub(r"^\.temp .*$", f".temp {temp}", header_text, flags=re.MULTILINE)
    header_text = re.sub(r"^\.param vdd=.*$", f".param vdd={vdd}", header_text, flags=re.MULTILINE)
    fs = measure.crystal_fs(LM, CM)
    return f"""xosc core reactance where Re Z = -Rm, {vdd} V, {temp} C
{header_text}
.include {netlist}
.include {spice.ROOT}/benches/fixture.sp

xcore xi xo icore 0 vdd vdd 0 xosc_core
Vsup vsup 0 {vdd}
Vref vref 0 {vdd}
Ibias vref ibias 0
Rclk clk 0 1meg

* bench bias of ICORE in place of the regulator, with a real output resistance
Iicore icore 0 dc 10u
Ricore icore 0 10meg

* estimated loads of the blocks and wiring left out
{spice.BLOCK_LOADS}

* test port in place of the motional arm
Itest xo xi dc 0 ac 1

.option method=trap
.control
set num_threads=1
let low = 1e-6
let high = 60e-6
let step = 0
while step < {SEARCH_STEPS}
  let middle = (low + high)/2
  alter iicore dc = $&middle
  ac lin 1 {fs:.6e} {fs:.6e}
  let resistance = real(v(xi) - v(xo))
  if resistance < -{RM}
    let high = middle
  else
    let low = middle
  end
  destroy all
  let step = step + 1
end
alter iicore dc = $&middle
ac lin 1 {fs:.6e} {fs:.6e}
let resistance = real(v(xi) - v(xo))
let reactance = imag(v(xi) - v(xo))
let icore = middle
echo "point {vdd} {temp}: $&icore $&resistance $&reactance" > {output}
quit
.endc
.end
"""


def load_ppm(reactance):
    """Shift of the oscillation above fs that a series reactance of the core gives."""
    return -reactance / (2 * 2 * math.pi * measure.crystal_fs(LM, CM) * LM) * 1e6


def read_point(path):
    text = Path(path).read_text().split()
    if len(text) != 6 or text[0] != "point":
        raise measure.MeasureError(f"{path}: not a search result: {' '.join(text)!r}")
    current, resistance, reactance = (float(value) for value in text[3:6])
    if abs(resistance + RM) > 1.0:
        raise measure.MeasureError(f"{path}: search ended at Re Z = {resistance:.2f} ohm, not -{RM:.0f} ohm")
    return current, reactance


def main():
    problem = spice.missing_environment("pull")
    if problem:
        print(problem, file=sys.stderr)
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"])
    header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    shifts = {}
    try:
        for vdd in SUPPLIES:
            for temp in TEMPERATURES:
                name = f"pull_{vdd:.2f}V_{temp:+.0f}C".replace(".", "v").replace("+", "p").replace("-", "m")
                print(f"pull: searching Re Z = -Rm at {vdd} V, {temp} C", flush=True)
                spice.run(folder, name, point_deck(header_text, os.environ["SIGNOFF_NETLIST"], vdd, temp, f"{name}.txt"))
                current, reactance = read_point(folder / f"{name}.txt")
                shifts[(vdd, temp)] = load_ppm(reactance)
                print(f"pull: ICORE {current * 1e6:.2f} uA, Im Z {reactance:.1f} ohm, "
                      f"f_L {shifts[(vdd, temp)]:+.2f} ppm above fs", flush=True)
    except (spice.SimulationError, measure.MeasureError, OSError, ValueError) as error:
        print(f"pull: {error}", file=sys.stderr)
        return 1
    nominal = shifts[NOMINAL]
    worst = max(abs(shift - nominal) for shift in shifts.values())
    print(f"fl_nominal_ppm = {nominal:.3f}")
    print(f"pull_ppm = {worst:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
