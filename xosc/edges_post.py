"""CLK edges against crystal cycles"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from xosc import measure

SKIP_S = 4e-6


def missing_edges(t, xi, clk, vdd, skip_s=SKIP_S):
    """Crystal cycles after skip_s that CLK does not follow with one edge pair.

    CLK must alternate rising and falling edges, repeat at the XI period
    within a quarter, and give as many rising edges as XI has cycles.
    """
    keep = t >= skip_s
    t, xi, clk = t[keep], xi[keep], clk[keep]
    cycles = measure.cycle_starts(t, xi)
    if cycles.size < 10:
        raise measure.MeasureError(f"only {cycles.size} XI cycles in the window")
    period = (cycles[-1] - cycles[0]) / (cycles.size - 1)
    rising = measure.crossings(t, clk, vdd / 2, rising=True)
    falling = measure.crossings(t, clk, vdd / 2, rising=False)
    edges = sorted([(time, 1) for time in rising] + [(time, 0) for time in falling])
    repeats = sum(1 for first, second in zip(edges[:-1], edges[1:]) if first[1] == second[1])
    intervals = np.diff(rising)
    off_period = int(np.count_nonzero((intervals < 0.75 * period) | (intervals > 1.25 * period)))
    count_gap = max(0, abs(rising.size - cycles.size) - 1)
    _, peaks = measure.envelope(t, xi)
    return repeats + off_period + count_gap, cycles.size - 1, 1e3 * float(np.mean(peaks))


def supply_voltage():
    """VDD of the run from SIGNOFF_VDD."""
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise measure.MeasureError(f"SIGNOFF_VDD is missing or unreadable ({error})") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m xosc.edges_post", description="CLK edges against crystal cycles")
    parser.add_argument("--from-us", type=float, default=SKIP_S * 1e6, help="start of the checked window")
    options = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = supply_voltage()
        data = measure.read_wrdata(folder / "edges.txt", 4)
        missing, cycles, amplitude = missing_edges(data[:, 0], data[:, 1], data[:, 3], vdd, options.from_us * 1e-6)
    except measure.MeasureError as error:
        print(f"edges: {error}", file=sys.stderr)
        return 1
    print(f"xi_mv = {amplitude:.2f}")
    print(f"cycles = {cycles}")
    print(f"missing_edges = {missing}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
