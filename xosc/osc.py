"""Settled-amplitude search on the whole oscillator"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from xosc import measure

ROOT = Path(__file__).resolve().parent.parent

LM, CM, RM = 10e-3, 10e-15, 100.0
C1 = 24e-12 + 1.5e-12 + 1.5e-12
C3 = 5e-12 + 0.2e-12 + 0.3e-12
OMEGA = 1.0 / math.sqrt(LM * CM)

SEARCH_START_MV = (230.0, 330.0)
SEARCH_STEP_MV = 90.0
SEARCH_RUNS = 6
GROWTH_STOP_US = 30.0
GROWTH_FROM_US = 14.0
FINAL_STOP_US = 24.0
FINAL_FROM_US = 12.0

GAIN_DEVICE = "m.xtop.xcore.xmg1.msky130_fd_pr__nfet_01v8"
GAIN_SOURCE = "xtop.xcore.xn1"


class SimulationError(RuntimeError):
    pass


def motional_current(amplitude_v):
    """Peak motional current that goes with a peak XI amplitude."""
    return OMEGA * (C1 + 2 * C3) * amplitude_v


def deck_text(start_ma, tmax, tstop, vectors, output):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    return f"""xosc whole circuit from a motional current of {start_ma:.4f} mA
.include {header}
.include {netlist}
.include {ROOT}/cells/xosc_top.sp
.include {ROOT}/benches/fixture.sp
.include {ROOT}/benches/crystal.sp

xtop xi xo screen ibias clk vdd 0 xosc_top
Vsup vsup 0 {{vdd}}
Vref vref 0 {{vdd}}
Ibias vref ibias 10u
Rscreen screen 0 100

* start Lm at its peak current from the operating point
Istart xi xm1 pwl(0 {start_ma:.6f}m 1n 0)

.option method=trap
.control
set num_threads=1
save {' '.join(vectors)}
tran {tmax} {tstop}u 0 {tmax}
wrdata {output} {' '.join(vectors)}
quit
.endc
.end
"""


def simulate(name, start_ma, tmax, tstop, vectors):
    folder = Path(os.environ["SIGNOFF_DIR"])
    deck = folder / f"{name}.sp"
    output = f"{name}.txt"
    deck.write_text(deck_text(start_ma, tmax, tstop, vectors, output))
    print(f"osc: running {name} from {start_ma:.3f} mA, step {tmax}, {tstop} us", flush=True)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0 or "error" in text.lower().replace("reltol", ""):
        raise SimulationError(f"ngspice failed in {name}; see {folder / (name + '.log')}")
    data = measure.read_wrdata(folder / output, 2 * len(vectors))
    columns = {"time": data[:, 0]}
    for index, vector in enumerate(vectors):
        columns[vector] = data[:, 2 * index + 1]
    return columns


def window(columns, start_us):
    keep = columns["time"] >= start_us * 1e-6
    return {key: value[keep] for key, value in columns.items()}


def growth_point(name, amplitude_mv):
    """XI amplitude and envelope growth rate once the regulator has settled."""
    start_ma = motional_current(amplitude_mv * 1e-3) * 1e3
    columns = window(simulate(name, start_ma, "0.5n", GROWTH_STOP_US, ["v(xi)"]), GROWTH_FROM_US)
    times, peaks = measure.envelope(columns["time"], columns["v(xi)"])
    rate = measure.growth_rate(times, peaks)
    amplitude = 1e3 * float(np.mean(peaks))
    print(f"osc: {name}: XI {amplitude:.1f} mV peak, growth rate {rate:+.0f} 1/s", flush=True)
    return amplitude, rate


def search():
    """Bracket the zero of the growth rate, then interpolate it."""
    points = []
    for index, start in enumerate(SEARCH_START_MV):
        points.append(growth_point(f"growth{index}", start))
    while len(points) < SEARCH_RUNS:
        amplitudes = np.array([p[0] for p in points])
        rates = np.array([p[1] for p in points])
        try:
            return measure.zero_of_rate(amplitudes, rates), points
        except measure.MeasureError:
            pass
        if np.all(rates > 0):
            start = amplitudes.max() + SEARCH_STEP_MV
        elif np.all(rates < 0):
            start = max(amplitudes.min() - SEARCH_STEP_MV, 0.4 * amplitudes.min())
        else:
            raise SimulationError("the growth rate rises with amplitude: no stable settled point")
        points.append(growth_point(f"growth{len(points)}", start))
    amplitudes = [p[0] for p in points]
    rates = [p[1] for p in points]
    return measure.zero_of_rate(amplitudes, rates), points


def settled_run(amplitude_mv):
    vectors = ["v(xi)", "v(xo)", "v(clk)", "i(lm)", "i(vsup)", "v(vdd)", f"v({GAIN_SOURCE})",
               f"@{GAIN_DEVICE}[id]", f"@{GAIN_DEVICE}[vdsat]"]
    start_ma = motional_current(amplitude_mv * 1e-3) * 1e3
    columns = window(simulate("settled", start_ma, "0.15n", FINAL_STOP_US, vectors), FINAL_FROM_US)
    t = columns["time"]
    _, xi_peaks = measure.envelope(t, columns["v(xi)"])
    _, im_peaks = measure.envelope(t, columns["i(lm)"])
    vdd = measure.time_mean(t, columns["v(vdd)"])
    rising = measure.crossings(t, columns["v(clk)"], vdd / 2, rising=True)
    falling = measure.crossings(t, columns["v(clk)"], vdd / 2, rising=False)
    fs = measure.crystal_fs(LM, CM)
    cycles = (t[-1] - t[0]) * fs
    if abs(rising.size - cycles) > 2:
        raise SimulationError(f"CLK gave {rising.size} rising edges in {cycles:.1f} crystal cycles")
    im_peak = float(np.mean(im_peaks))
    drain_current = columns[f"@{GAIN_DEVICE}[id]"]
    peak = drain_current >= 0.9 * drain_current.max()
    headroom = columns["v(xo)"] - columns[f"v({GAIN_SOURCE})"] - columns[f"@{GAIN_DEVICE}[vdsat]"]
    figures = {
        "amp_mv": 1e3 * float(np.mean(xi_peaks)),
        "drive_uw": 1e6 * RM * im_peak ** 2 / 2,
        "duty_pct": 100 * measure.duty(rising, falling),
        "idd_ua": -1e6 * measure.time_mean(t, columns["i(vsup)"]),
        "fclk_ppm": 1e6 * (measure.frequency(rising) / fs - 1),
        "xo_min_v": float(np.min(columns["v(xo)"])),
        "xo_max_v": float(np.max(columns["v(xo)"])),
        "xo_mean_v": measure.time_mean(t, columns["v(xo)"]),
        "vds_margin_v": float(np.min(headroom[peak])),
    }
    return figures


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if name not in os.environ:
            print(f"osc: {name} is not set; run this bench through signoff", file=sys.stderr)
            return 2
    try:
        settled, points = search()
        print(f"osc: growth rate is zero at {settled:.1f} mV", flush=True)
        figures = settled_run(settled)
    except (SimulationError, measure.MeasureError) as error:
        print(f"osc: {error}", file=sys.stderr)
        return 1
    print(f"search_mv = {settled:.2f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
