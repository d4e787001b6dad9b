"""Envelope overshoot from the start-up run"""

import os
import sys
from pathlib import Path

import numpy as np

from xosc import measure

SETTLED_SPAN_S = 20e-6


def overshoot(t, v):
    """Overshoot of the peak envelope above its final value, in percent (0 if none)."""
    times, peaks = measure.envelope(t, v)
    if times[-1] - times[0] < 3 * SETTLED_SPAN_S:
        raise measure.MeasureError("the record is too short to hold a rise and a settled span")
    final = peaks[times >= times[-1] - SETTLED_SPAN_S]
    settled = float(np.mean(final))
    tail = times >= times[-1] - 5 * SETTLED_SPAN_S
    final_rate = measure.growth_rate(times[tail], peaks[tail])
    return max(0.0, 100.0 * (float(np.max(peaks)) - settled) / settled), settled, final_rate


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        data = measure.read_wrdata(folder / "envelope.txt", 2)
        value, settled, final_rate = overshoot(data[:, 0], data[:, 1])
    except measure.MeasureError as error:
        print(f"envelope: {error}", file=sys.stderr)
        return 1
    print(f"settled_mv = {1e3 * settled:.2f}")
    print(f"final_rate_per_s = {final_rate:.1f}")
    print(f"overshoot_pct = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
