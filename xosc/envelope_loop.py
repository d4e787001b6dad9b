"""Envelope loop margin from the regulator sweep"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from xosc import measure, spice
from xosc.envelope_post import margin

SLOPE_SPAN_MV = 5.0


def read_sweep(path):
    """I(A) table of each corner in a regsweep record: {corner: (amplitudes_mv, icore_ua, istart_ua)}."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from None
    tables = {}
    for block in re.split(r"^== ", text, flags=re.M)[1:]:
        corner = block.split()[0]
        points = sorted((int(a), float(i)) for a, i in re.findall(r"^i_(\d+)mv_ua = (\S+)", block, re.M))
        start = re.search(r"^istart_ua = (\S+)", block, re.M)
        if len(points) < 3 or not start:
            raise measure.MeasureError(f"{path}: corner {corner} has no I(A) table or no istart_ua")
        amplitudes = np.array([a for a, _ in points], dtype=float)
        currents = np.array([i for _, i in points])
        tables[corner] = (amplitudes, currents, float(start.group(1)))
    if not tables:
        raise measure.MeasureError(f"{path}: no corner found")
    return tables


def point(amplitudes, currents, amplitude_mv, class_c):
    """ICORE, slope, loop gain and the Rm that settles at one amplitude."""
    current = float(np.interp(amplitude_mv, amplitudes, currents))
    slope = -(np.interp(amplitude_mv + SLOPE_SPAN_MV, amplitudes, currents)
              - np.interp(amplitude_mv - SLOPE_SPAN_MV, amplitudes, currents)) / (2 * SLOPE_SPAN_MV)
    if current <= 0:
        raise measure.MeasureError(f"ICORE is zero at {amplitude_mv:.1f} mV")
    loop_gain = amplitude_mv * slope / current
    resistance = class_c * current / amplitude_mv
    return current, float(slope), loop_gain, resistance


def mid_cut(amplitudes, currents, istart):
    """Amplitude on the cut where ICORE is half of its start value."""
    half = istart / 2
    falling = np.nonzero((currents[:-1] >= half) & (currents[1:] < half))[0]
    if falling.size == 0:
        raise measure.MeasureError("ICORE never falls through half of its start value")
    j = falling[-1]
    return float(amplitudes[j] + (amplitudes[j + 1] - amplitudes[j]) * (currents[j] - half) / (currents[j] - currents[j + 1]))


def closing_time(loop_gain, resistance):
    """Time constant with which the envelope closes on the slope, 2 Lm / (Rm (1 + L0))."""
    if resistance <= 0 or loop_gain < 0:
        raise measure.MeasureError("the closing time needs a positive Rm and a loop gain of 0 or more")
    return 2 * spice.LM / (resistance * (1 + loop_gain))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m xosc.envelope_loop")
    parser.add_argument("sweep", help="regsweep record, as written by make regsweep")
    parser.add_argument("settled", nargs="+", help="CORNER=MV, the settled XI amplitude of the bench crystal")
    args = parser.parse_args(argv)
    try:
        tables = read_sweep(args.sweep)
        settled = {}
        for item in args.settled:
            corner, _, value = item.partition("=")
            settled[corner] = float(value)
        if "tt" not in settled or "tt" not in tables:
            raise measure.MeasureError("the class-C constant needs the tt sweep and the tt amplitude")
        amplitudes, currents, _ = tables["tt"]
        class_c = settled["tt"] * spice.RM / float(np.interp(settled["tt"], amplitudes, currents))

        # settled and mid-cut points
        print("| corner | point | A (mV) | ICORE (uA) | S (uA/mV) | Rm (ohm) | L0 | closing (us) | crossover (kHz) | phase margin (deg) |")
        print("|---|---|---|---|---|---|---|---|---|---|")
        for corner, amplitude in settled.items():
            if corner not in tables:
                raise measure.MeasureError(f"no sweep for corner {corner}")
            amplitudes, currents, istart = tables[corner]
            for label, a in (("settled", amplitude), ("mid-cut", mid_cut(amplitudes, currents, istart))):
                current, slope, gain, resistance = point(amplitudes, currents, a, class_c)
                crossover, phase = margin(gain, 2 * spice.LM / resistance)
                closing = 1e6 * closing_time(max(gain, 0.0), resistance)
                cross = f"{crossover / 1e3:.2f}" if gain > 1 else "none"
                print(f"| {corner} | {label} | {a:.1f} | {current:.2f} | {round(slope, 3) + 0.0:.3f} | "
                      f"{resistance:.1f} | {round(gain, 2) + 0.0:.2f} | {closing:.1f} | {cross} | {phase:.1f} |")
    except (ValueError, measure.MeasureError) as error:
        print(f"envelope_loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
