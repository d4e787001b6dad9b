"""Settled-amplitude search on the whole oscillator"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from xosc import measure, spice

LM, CM, RM = spice.LM, spice.CM, spice.RM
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


SimulationError = spice.SimulationError


def motional_current(amplitude_v):
    """Peak motional current that goes with a peak XI amplitude."""
    return OMEGA * (C1 + 2 * C3) * amplitude_v


def simulate(name, start_ma, tmax, tstop, vectors):
    folder = Path(os.environ["SIGNOFF_DIR"])
    output = f"{name}.txt"
    body = f""".include {spice.ROOT}/benches/crystal.sp

* start Lm at its peak current from the operating point
Istart xi xm1 pwl(0 {start_ma:.6f}m 1n 0)
"""
    control = f"""save {' '.join(vectors)}
tran {tmax} {tstop}u 0 {tmax}
wrdata {output} {' '.join(vectors)}"""
    title = f"xosc whole circuit from a motional current of {start_ma:.4f} mA"
    print(f"osc: running {name} from {start_ma:.3f} mA, step {tmax}, {tstop} us", flush=True)
    spice.run(folder, name, spice.top_deck(title, os.environ["SIGNOFF_NETLIST"], body, control))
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
    problem = spice.missing_environment("osc")
    if problem:
        print(problem, file=sys.stderr)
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
