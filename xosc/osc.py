"""Settled-amplitude search on the whole oscillator"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from xosc import measure, probes, spice

LM, CM, RM = spice.LM, spice.CM, spice.RM
C1 = 24e-12 + 1.5e-12 + 1.5e-12
C3 = 5e-12 + 0.2e-12 + 0.3e-12
OMEGA = 1.0 / math.sqrt(LM * CM)

# search runs, envelope only
# The first two runs start about the settled amplitudes seen so far (280-316 mV at every corner,
# mismatch sample and crystal of the CI run of commit 922c22e), so that they mostly bracket the
# zero at once; where they don't, the search steps out from them.
SEARCH_START_MV = (280.0, 320.0)
SEARCH_RUNS = 6
SEARCH_STEP_MV = (20.0, 150.0)
SEARCH_OVERSHOOT = 0.1
SEARCH_LIMIT_MV = (40.0, 900.0)
# A bracket of 40 mV is narrow enough: the settled run then starts within a few mV of the zero, and the
# zero is interpolated between it and the nearer end, over which the rate is close to a straight line.
REFINE_SPAN_MV = 40.0
GROWTH_STOP_US = 18.0

# A growth run reads only the envelope, so it takes the largest step at which the crystal's
# known-answer decay test holds within 2 %.
GROWTH_STEP = "2.5n"

# The regulator follows the swing within a few microseconds, while XI's DC level keeps settling
# for tens of microseconds. The envelope measure follows the DC level, so the window can start early.
GROWTH_FROM_US = 8.0

# The settled run reads a frequency, the duty and the supply current over its last 4 us (about 64
# cycles), so it takes a finer step than the growth runs, 0.3 ns. Trapezoidal steps lower a
# resonance's frequency by about (w h)^2 / 12, 75 ppm at 0.3 ns, which the frequency takes back from
# the run's own steps (measure.trapezoidal_frequency). At tt the late figures moved from those of the
# 0.15 ns step by 1.5 ppm (corrected), 0.06 points of duty and 1.2 uA, for 40 % less CPU time; at
# ff_n40C_1v98 and ss_n40C_1v62 fclk moved by 24.5 and -14.2 ppm and idd by -6 and +14 %, since
# ICORE is still settling in that window, and at 0.5 ns idd read 15 uA higher at tt (development
# runs). A mismatch sample has no frequency row, so its settled run takes the growth runs' step and
# length and reads no frequency.
FINAL_STEP = "0.3n"
FINAL_STOP_US = 14.0
LATE_SPAN_US = 4.0

GAIN_DEVICE = "XMG1"
GAIN_SOURCE = "xtop.xcore.xn1"
GAIN_GATE = "xtop.xcore.gate"
CORE_PATH = "xtop.xcore"


SimulationError = spice.SimulationError


def motional_current(amplitude_v):
    """Peak motional current that goes with a peak XI amplitude."""
    return OMEGA * (C1 + 2 * C3) * amplitude_v


# A run that reads no CLK edge takes a looser truncation tolerance than ngspice's 7. At the 2.5 ns
# step that drops the shorter steps and rejected points at CLK's edges. The regulation bench's
# settled amplitudes moved by at most 0.27 mV at tt and ss_125C_1v62, for 15-30 % less CPU time.
# The settled run reads CLK's edges and keeps ngspice's tolerance: at its earlier 0.15 ns step a
# tolerance of 20 moved its late figures (fclk by 7 ppm and idd by 32 uA at tt).
ENVELOPE_TRTOL = 20


def simulate(name, start_ma, step, stop_us, vectors, rm, edges=True):
    """Columns of one run of the whole circuit from a motional current; edges=False where no CLK edge is read."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    output = f"{name}.txt"
    body = f""".include {spice.ROOT}/benches/crystal.sp

* start Lm at its peak current from the operating point
Istart xi xm1 pwl(0 {start_ma:.6f}m 1n 0)
"""
    if not edges:
        body += f".option trtol={ENVELOPE_TRTOL}\n"
    control = f"""save {' '.join(vectors)}
tran {step} {stop_us}u 0 {step}
wrdata {output} {' '.join(vectors)}"""
    title = f"xosc whole circuit from a motional current of {start_ma:.4f} mA"
    print(f"osc: running {name} from {start_ma:.3f} mA, step {step}, {stop_us} us, Rm {rm:g} ohm", flush=True)
    cpu = spice.run(folder, name, spice.top_deck(title, os.environ["SIGNOFF_NETLIST"], body, control, rm=rm))
    print(f"osc: {name} took {cpu:.1f} CPU-s", flush=True)
    data = measure.read_wrdata(folder / output, 2 * len(vectors))
    columns = {"time": data[:, 0]}
    for index, vector in enumerate(vectors):
        columns[vector] = data[:, 2 * index + 1]
    return columns


def window(columns, start_us):
    keep = columns["time"] >= start_us * 1e-6
    return {key: value[keep] for key, value in columns.items()}


def envelope_point(columns, vector):
    """Mean peak amplitude in mV and envelope growth rate in 1/s of one vector."""
    times, peaks = measure.envelope(columns["time"], columns[vector])
    return 1e3 * float(np.mean(peaks)), measure.growth_rate(times, peaks)


def described(points):
    """Search points as text for an error message."""
    return ", ".join(f"{amplitude:.1f} mV {rate:+.0f}/s" for amplitude, rate in points)


def next_amplitude(points):
    """Start amplitude of the next search run, out from the end of the points that lies nearer the zero.

    The secant through the two end points is extrapolated to its zero and a little beyond, so that the
    next run is likely to bracket it, within a least and a largest step.
    """
    points = sorted(points)
    amplitudes = np.array([point[0] for point in points])
    rates = np.array([point[1] for point in points])
    if np.all(rates > 0):
        (a1, r1), (a2, r2) = points[-2], points[-1]
        direction = 1.0
    elif np.all(rates <= 0):
        (a2, r2), (a1, r1) = points[0], points[1]
        direction = -1.0
    else:
        raise SimulationError(f"the growth rate rises through zero with amplitude: no stable settled point in "
                              f"{described(points)}")
    least, largest = SEARCH_STEP_MV
    slope = (r2 - r1) / (a2 - a1)
    if slope < 0:
        step = direction * (-r2 / slope) * (1 + SEARCH_OVERSHOOT)
        step = min(max(step, least), largest)
    else:
        step = largest
    target = a2 + direction * step
    low, high = SEARCH_LIMIT_MV
    if not low <= target <= high:
        raise SimulationError(f"no zero of the growth rate between {low:.0f} and {high:.0f} mV; points: "
                              f"{described(points)}")
    return target


def start_for_amplitude(target_mv, starts, measured):
    """Start amplitude of a run that should measure target_mv, from the starts and measured amplitudes so far."""
    measured = np.asarray(measured, dtype=float)
    order = np.argsort(measured)
    measured, started = measured[order], np.asarray(starts, dtype=float)[order]
    if measured[0] <= target_mv <= measured[-1]:
        return float(np.interp(target_mv, measured, started))
    nearest = 0 if target_mv < measured[0] else -1
    return float(target_mv * started[nearest] / measured[nearest])


def search(run_point):
    """Bracket the zero of the growth rate, narrow the bracket, and estimate the zero.

    run_point(name, start_mv) returns the measured amplitude and growth rate of one run. Returns the
    estimate, the points and the start of a run that should measure the estimate. The bracket is
    narrowed by false position with the Illinois weighting, so that a curved rate cannot hold one end
    fixed. A run ends up away from the amplitude it was started at, most of all just below the
    regulator's cut, where the core grows at its start-up current until the regulator follows. Each
    start is therefore interpolated between the runs so far by their measured amplitudes, and scaled
    from the nearest run outside their range.
    """
    starts, points = [], []

    def add(start_mv):
        starts.append(start_mv)
        points.append(run_point(f"growth{len(points)}", start_mv))

    def start_for(target_mv):
        return start_for_amplitude(target_mv, starts, [point[0] for point in points])

    for start in SEARCH_START_MV:
        add(start)

    # bracket the zero
    while True:
        try:
            low, low_rate, high, high_rate = measure.rate_bracket([p[0] for p in points], [p[1] for p in points])
            break
        except measure.MeasureError:
            if len(points) >= SEARCH_RUNS:
                raise SimulationError(f"no bracket of the growth rate's zero in {SEARCH_RUNS} runs; points: "
                                      f"{described(sorted(points))}")
            add(start_for(next_amplitude(points)))

    # narrow it
    side = None
    while True:
        estimate = measure.secant_zero(low, low_rate, high, high_rate)
        if high - low <= REFINE_SPAN_MV or len(points) >= SEARCH_RUNS:
            return estimate, points, start_for(estimate)
        add(start_for(estimate))
        amplitude, rate = points[-1]
        if rate == 0:
            return amplitude, points, start_for(amplitude)
        if not low < amplitude < high:
            estimate = measure.zero_of_rate([p[0] for p in points], [p[1] for p in points])
            return estimate, points, start_for(estimate)
        if rate > 0:
            low, low_rate = amplitude, rate
            if side == "low":
                high_rate /= 2
            side = "low"
        else:
            high, high_rate = amplitude, rate
            if side == "high":
                low_rate /= 2
            side = "high"


def growth_point(name, amplitude_mv, rm):
    """XI amplitude and envelope growth rate once the regulator has settled."""
    start_ma = motional_current(amplitude_mv * 1e-3) * 1e3
    columns = simulate(name, start_ma, GROWTH_STEP, GROWTH_STOP_US, ["v(xi)"], rm, edges=False)
    amplitude, rate = envelope_point(window(columns, GROWTH_FROM_US), "v(xi)")
    print(f"osc: {name}: XI {amplitude:.1f} mV peak, growth rate {rate:+.0f} 1/s", flush=True)
    return amplitude, rate


def gain_fingers():
    """The gain device's fingers in the simulated netlist, which extraction renumbers."""
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    schematic = (spice.ROOT / "cells" / "xosc_core.sp").read_text()
    return probes.fingers(netlist, "xosc_core", GAIN_DEVICE, schematic)


def gain_device_peak(columns, found):
    """Drain current of the gain device, summed over its fingers, and the largest VDSAT among them."""
    current = sum(columns[probes.vector(CORE_PATH, finger, "id")] for finger in found)
    vdsat = np.max([columns[probes.vector(CORE_PATH, finger, "vdsat")] for finger in found], axis=0)
    return current, vdsat


def late_figures(late, found):
    """XO's extremes and mean, and the gain device's least VDS - VDSAT where its current is within 10 % of its peak."""
    drain_current, vdsat = gain_device_peak(late, found)
    peak = drain_current >= 0.9 * drain_current.max()
    headroom = late["v(xo)"] - late[f"v({GAIN_SOURCE})"] - vdsat
    return {
        "xo_min_v": float(np.min(late["v(xo)"])),
        "xo_max_v": float(np.max(late["v(xo)"])),
        "xo_mean_v": measure.time_mean(late["time"], late["v(xo)"]),
        "vds_margin_v": float(np.min(headroom[peak])),
    }


def settled_vectors(found, clock=True):
    """Vectors of a settled run: the envelopes, XO, the gain device's source and fingers, and with clock CLK and the supply."""
    vectors = ["v(xi)", f"v({GAIN_GATE})", "v(xo)", "i(lm)", f"v({GAIN_SOURCE})"]
    if clock:
        vectors += ["v(clk)", "i(vsup)", "v(vdd)"]
    return vectors + [probes.vector(CORE_PATH, finger, parameter) for finger in found for parameter in ("id", "vdsat")]


def settled_run(name, amplitude_mv, rm, step, stop_us, frequency=True):
    """Envelope point, gate amplitude, motional current and late figures of one run started at amplitude_mv.

    The headroom, the CLK edges, the duty, the supply current and, with frequency set, the frequency
    are read over the last LATE_SPAN_US of the run.
    """
    found = gain_fingers()
    vectors = settled_vectors(found)
    start_ma = motional_current(amplitude_mv * 1e-3) * 1e3
    columns = simulate(name, start_ma, step, stop_us, vectors, rm)

    # envelope over the search window
    settling = window(columns, GROWTH_FROM_US)
    amplitude, rate = envelope_point(settling, "v(xi)")
    gate, _ = envelope_point(settling, f"v({GAIN_GATE})")
    motional, _ = envelope_point(settling, "i(lm)")
    print(f"osc: {name}: XI {amplitude:.1f} mV peak, gate {gate:.1f} mV, growth rate {rate:+.0f} 1/s", flush=True)

    # headroom over the last cycles
    late = window(columns, stop_us - LATE_SPAN_US)
    figures = late_figures(late, found)
    figures.update(clock_figures(late, frequency))
    return (amplitude, rate), gate, motional * 1e-3, figures


def clock_figures(late, frequency=True):
    """Duty, supply current and, with frequency set, CLK frequency from the last cycles of a settled run.

    The frequency is taken back through the run's trapezoidal steps (measure.trapezoidal_frequency).
    """
    t = late["time"]
    vdd = measure.time_mean(t, late["v(vdd)"])
    rising = measure.crossings(t, late["v(clk)"], vdd / 2, rising=True)
    falling = measure.crossings(t, late["v(clk)"], vdd / 2, rising=False)
    fs = measure.crystal_fs(LM, CM)
    cycles = (t[-1] - t[0]) * fs
    if abs(rising.size - cycles) > 2:
        raise SimulationError(f"CLK gave {rising.size} rising edges in {cycles:.1f} crystal cycles")
    figures = {
        "duty_pct": 100 * measure.duty(rising, falling),
        "idd_ua": -1e6 * measure.time_mean(t, late["i(vsup)"]),
    }
    if frequency:
        figures["fclk_ppm"] = 1e6 * (measure.trapezoidal_frequency(t, rising) / fs - 1)
    return figures


def settled_figures(zero_mv, settled_mv, gate_mv, motional_a, rm):
    """Amplitude figures at the zero of the growth rate, scaled from the settled run.

    The gate amplitude and the motional current are scaled by the ratio of the zero to the settled
    run's XI amplitude, and the drive level is Rm Im^2 / 2 with that current.
    """
    if settled_mv <= 0 or zero_mv <= 0 or gate_mv <= 0 or motional_a <= 0 or rm <= 0:
        raise measure.MeasureError("settled figures need positive amplitudes, current and Rm")
    scale = zero_mv / settled_mv
    return {
        "amp_mv": zero_mv,
        "gate_mv": gate_mv * scale,
        "drive_uw": 1e6 * rm * (motional_a * scale) ** 2 / 2,
    }


def settle(rm, frequency=True):
    """Figures at the zero of the growth rate with a crystal of Rm.

    The search runs are followed by one settled run aimed at the estimate, whose point joins the others
    for the zero. It takes FINAL_STEP where it reads a frequency, and otherwise the growth runs' own
    step and length.
    """
    estimate, points, start = search(lambda name, amplitude: growth_point(name, amplitude, rm))
    print(f"osc: growth rate is zero near {estimate:.1f} mV with Rm {rm:g} ohm", flush=True)
    step, stop_us = (FINAL_STEP, FINAL_STOP_US) if frequency else (GROWTH_STEP, GROWTH_STOP_US)
    point, gate, motional, figures = settled_run("settled", start, rm, step, stop_us, frequency=frequency)

    # zero from the settled run and its neighbours
    points = [p for p in points if abs(p[0] - point[0]) > 0.01] + [point]
    zero = measure.zero_of_rate([p[0] for p in points], [p[1] for p in points])
    print(f"osc: growth rate is zero at {zero:.1f} mV with Rm {rm:g} ohm, {len(points)} runs", flush=True)
    return {**settled_figures(zero, point[0], gate, motional, rm), **figures}


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m xosc.osc", description="settled amplitude of the oscillator")
    parser.add_argument("--rm", type=float, default=RM, help="motional resistance of the crystal in ohm")
    options = parser.parse_args(argv)
    if not options.rm > 0:
        parser.error("--rm must be positive")
    return options


def run_command(bench, compute):
    """Run a command bench: its environment, compute() for its figures, its CPU time, its lines."""
    problem = spice.missing_environment(bench)
    if problem:
        print(problem, file=sys.stderr)
        return 2
    start = spice.child_cpu_seconds()
    try:
        figures = compute()
    except (SimulationError, measure.MeasureError, probes.ProbeError, OSError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    print(f"{bench}: {spice.child_cpu_seconds() - start:.1f} CPU-s in all", flush=True)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


def mismatch_sample():
    """Whether signoff runs this bench as a mismatch sample, which it gives a seed."""
    return bool(os.environ.get("SIGNOFF_SEED", ""))


def main(argv=None):
    options = arguments(argv)
    return run_command("osc", lambda: settle(options.rm, frequency=not mismatch_sample()))


if __name__ == "__main__":
    sys.exit(main())
