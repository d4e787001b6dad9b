"""Envelope settling from the start-up run"""

import os
import sys
from pathlib import Path

import numpy as np

from xosc import measure, spice

SMOOTH_SPAN_S = 2e-6
HUNT_BAND = 0.01
TAU_GRID_S = np.geomspace(2e-6, 2e-3, 400)

# tail window and settling test
# Fit the tail from the last time that the envelope lies more than TAIL_BAND from its end value. A
# window of fixed length would read a slow creep of a settled envelope as the loop's time constant.
TAIL_BAND = 0.05
TAIL_LEAST_S = 10e-6
RECORD_LEAST_S = 60e-6
SETTLED_GAP_PCT = 2.0

# Regulator filter, XRf with XCf and the XMa diode with XCc
FILTER_TAU_S = (1.0e-6, 0.05e-6)


def tail_fit(times, peaks):
    """Final value, time constant and end value of A(t) = final + c exp(-t / tau) fitted to the tail.

    The time constant is searched on a grid and the two linear terms are
    solved by least squares at each point.
    """
    times = np.asarray(times, dtype=float)
    peaks = np.asarray(peaks, dtype=float)
    if times.size < 10 or times.shape != peaks.shape:
        raise measure.MeasureError("a tail fit needs ten envelope points or more")
    offset = times - times[-1]
    best = None
    for tau in TAU_GRID_S:
        basis = np.column_stack((np.ones_like(offset), np.exp(-offset / tau)))
        coefficients, _, _, _ = np.linalg.lstsq(basis, peaks, rcond=None)
        error = float(np.sum((basis @ coefficients - peaks) ** 2))
        if best is None or error < best[0]:
            best = (error, coefficients, tau)
    _, (final, scale), tau = best
    if not np.isfinite(final) or final <= 0:
        raise measure.MeasureError("the tail fit gave no positive final amplitude")
    return float(final), float(tau), float(final + scale)


def hunting_cycles(smooth, reference):
    """Swings of the smoothed envelope across the band of HUNT_BAND round the reference, after arrival.

    The envelope arrives when it first comes within half the band, so that an approach which creeps
    along the band's edge does not count. Each later excursion out of the band
    counts, except a first one above it, which is the overshoot of the first peak. Single cycle peaks
    scatter by a few tenths of the band at the largest step, so the band is held round the settled
    value and not round the last extremum.
    """
    band = HUNT_BAND * reference
    inside = np.nonzero(np.abs(smooth - reference) <= band / 2)[0]
    if inside.size == 0:
        return 0

    # label the excursions after arrival
    sides = []
    for value in smooth[inside[0]:]:
        side = 1 if value > reference + band else -1 if value < reference - band else 0
        if side and (not sides or sides[-1] != side):
            sides.append(side)
    if sides and sides[0] == 1:
        sides = sides[1:]
    return len(sides)


def margin(loop_gain, crystal_tau, filters=FILTER_TAU_S):
    """Crossover (Hz) and phase margin (deg) of L0 / ((1 + s tau)(1 + s t1)(1 + s t2)).

    Without a crossover (L0 at most 1) the margin is reported as 180 degrees.
    """
    if loop_gain <= 1:
        return 0.0, 180.0
    omega = np.sqrt(loop_gain ** 2 - 1) / crystal_tau
    lag = np.degrees(np.arctan(omega * crystal_tau)) + sum(np.degrees(np.arctan(omega * tau)) for tau in filters)
    return float(omega / (2 * np.pi)), float(180 - lag)


def loop_margin(tail_tau, rm):
    """Open-loop gain, crossover and phase margin of the envelope loop from its closed-loop time constant.

    On a flat current the class-C envelope relaxes with 2 Lm / Rm. The
    regulator's slope adds a gain L0 that shortens this to 2 Lm / Rm / (1 + L0).
    """
    if tail_tau <= 0 or rm <= 0:
        raise measure.MeasureError("the loop margin needs a positive time constant and Rm")
    plant = 2 * spice.LM / rm
    gain = max(0.0, plant / tail_tau - 1)
    return (gain, *margin(gain, plant))


def tail_window(times, smooth):
    """Envelope points from the last one outside TAIL_BAND of the end value, at least TAIL_LEAST_S long.

    smooth is the envelope's local mean at times.

    After an overshoot the window starts at the highest point of the smoothed envelope, since a
    single exponential cannot follow the peak and would move the final value. Single cycle peaks
    scatter by about 1 % at the fast cold corner, so they are not used for that.
    """
    end = smooth[-1]
    outside = np.nonzero(np.abs(smooth - end) > TAIL_BAND * end)[0]
    start = times[outside[-1]] if outside.size else times[0]
    highest = int(np.argmax(smooth))
    if smooth[highest] > (1 + HUNT_BAND) * end:
        start = max(start, times[highest])
    return times >= min(start, times[-1] - TAIL_LEAST_S)


def settling(t, v):
    """End gap, tail time constant and settled value of the XI envelope, with overshoot and hunting once settled.

    Overshoot and hunting are left out of a record that ends more than SETTLED_GAP_PCT from the
    fitted final value, since a run that has not settled cannot show either.
    """
    times, peaks = measure.envelope(t, v)
    if times[-1] - times[0] < RECORD_LEAST_S:
        raise measure.MeasureError("the record is too short to hold a rise and a settling tail")
    smooth = measure.local_mean(times, peaks, SMOOTH_SPAN_S)
    tail = tail_window(times, smooth)
    final, tau, end = tail_fit(times[tail], peaks[tail])
    figures = {
        "settled_mv": 1e3 * final,
        "end_mv": 1e3 * end,
        "tail_us": 1e6 * (times[-1] - times[tail][0]),
        "tail_tau_us": 1e6 * tau,
        "final_gap_pct": 100 * abs(end - final) / final,
        "final_rate_per_s": (final - end) / (tau * end),
    }
    if figures["final_gap_pct"] <= SETTLED_GAP_PCT:
        figures["overshoot_pct"] = max(0.0, 100 * (float(np.max(smooth)) - final) / final)
        figures["hunting_cycles"] = hunting_cycles(smooth, final)
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        rm = float(os.environ.get("SIGNOFF_RM", "100"))
    except ValueError:
        print(f"envelope: SIGNOFF_RM is not a number: {os.environ['SIGNOFF_RM']!r}", file=sys.stderr)
        return 1
    try:
        print("envelope: reading the XI record", flush=True)
        data = measure.read_wrdata(folder / "envelope.txt", 2)
        figures = settling(data[:, 0], data[:, 1])
        gain, crossover, margin = loop_margin(figures["tail_tau_us"] * 1e-6, rm)
    except measure.MeasureError as error:
        print(f"envelope: {error}", file=sys.stderr)
        return 1
    print(f"settled_mv = {figures['settled_mv']:.2f}")
    print(f"end_mv = {figures['end_mv']:.2f}")
    print(f"tail_us = {figures['tail_us']:.1f}")
    print(f"tail_tau_us = {figures['tail_tau_us']:.1f}")
    print(f"final_gap_pct = {figures['final_gap_pct']:.3f}")
    print(f"final_rate_per_s = {figures['final_rate_per_s']:.1f}")
    if "overshoot_pct" in figures:
        print(f"overshoot_pct = {figures['overshoot_pct']:.3f}")
        print(f"hunting_cycles = {figures['hunting_cycles']}")
    else:
        print(f"envelope: the run ends {figures['final_gap_pct']:.1f} % from its fitted final value, over "
              f"{SETTLED_GAP_PCT:g} %, so overshoot and hunting are not read", flush=True)
    print(f"loop_gain = {gain:.2f}")
    print(f"crossover_khz = {1e-3 * crossover:.2f}")
    print(f"phase_margin_deg = {margin:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
