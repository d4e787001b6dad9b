"""Negative resistance and screen ratio from the zcore sweeps"""

import os
import sys
from pathlib import Path

from xosc import measure, spice

LM, CM = spice.LM, spice.CM


def resistance_at_fs(path):
    data = measure.read_wrdata(path, 3)
    z = measure.impedance_at(data[:, 0], data[:, 1] + 1j * data[:, 2], measure.crystal_fs(LM, CM))
    return z.real


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        normal = resistance_at_fs(folder / "zcore_normal.txt")
        screen = resistance_at_fs(folder / "zcore_screen.txt")
    except measure.MeasureError as error:
        print(f"zcore: {error}", file=sys.stderr)
        return 1
    if normal >= 0:
        print(f"zcore: Re Z is {normal:.1f} ohm with SCREEN low, not negative", file=sys.stderr)
    print(f"rneg_ohm = {-normal:.3f}")
    print(f"screen_ratio = {screen / normal:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
