"""ICORE drift and CLK edges in screen mode"""

import os
import sys
from pathlib import Path

import numpy as np

from xosc import edges_post, measure

LAST_SPAN_S = 20e-6


def cycle_means(t, xi, current):
    """Mean of the current over each crystal cycle, with the cycle mid-times."""
    starts = measure.cycle_starts(t, xi)
    if starts.size < 3:
        raise measure.MeasureError(f"only {starts.size} XI cycles in the record")
    area = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(t))))
    at_starts = np.interp(starts, t, area)
    return 0.5 * (starts[1:] + starts[:-1]), np.diff(at_starts) / np.diff(starts)


def icore_drift(t, xi, current):
    """Largest excursion of the cycle-mean ICORE over the last LAST_SPAN_S, in % of its mean there, and that mean."""
    t = np.asarray(t, dtype=float)
    if t[-1] - t[0] < 2 * LAST_SPAN_S:
        raise measure.MeasureError("the record is shorter than twice the drift window")
    times, means = cycle_means(t, np.asarray(xi, dtype=float), np.abs(np.asarray(current, dtype=float)))
    last = means[times >= t[-1] - LAST_SPAN_S]
    if last.size < 10:
        raise measure.MeasureError(f"only {last.size} crystal cycles in the drift window")
    mean = float(np.mean(last))
    if mean <= 0:
        raise measure.MeasureError("ICORE is zero over the drift window")
    return 100 * float(np.max(np.abs(last - mean))) / mean, mean


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = edges_post.supply_voltage()
        edges = measure.read_wrdata(folder / "edges.txt", 4)
        core = measure.read_wrdata(folder / "icore.txt", 4)
        print("screen_settle: counting CLK edges", flush=True)
        missing, cycles, amplitude = edges_post.missing_edges(edges[:, 0], edges[:, 1], edges[:, 3], vdd)
        print("screen_settle: averaging ICORE over each crystal cycle", flush=True)
        drift, mean = icore_drift(core[:, 0], core[:, 1], core[:, 3])
    except measure.MeasureError as error:
        print(f"screen_settle: {error}", file=sys.stderr)
        return 1
    print(f"xi_mv = {amplitude:.2f}")
    print(f"cycles = {cycles}")
    print(f"icore_ua = {1e6 * mean:.3f}")
    print(f"icore_drift_pct = {drift:.3f}")
    print(f"missing_edges = {missing}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
