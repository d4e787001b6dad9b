"""Settled point with a strong and a weak crystal"""

import sys

from xosc import measure, osc

CRYSTALS_OHM = (50.0, 115.0)

# osc's figures that are printed for each crystal, with its Rm in the name
FIGURES = ("amp_mv", "gate_mv", "drive_uw", "vds_margin_v")


def named(rm, name):
    """Figure name of one crystal, for example amp_rm50_mv."""
    stem, unit = name.rsplit("_", 1)
    return f"{stem}_rm{rm:g}_{unit}"


def spread_pct(strong_mv, weak_mv):
    """Difference of two settled amplitudes over their mean, in %."""
    if strong_mv <= 0 or weak_mv <= 0:
        raise measure.MeasureError("the spread needs two positive amplitudes")
    return 100 * (strong_mv - weak_mv) / ((strong_mv + weak_mv) / 2)


def figures_of(results):
    """Printed figures from the settled figures of each crystal, {rm: figures}."""
    if len(results) != 2:
        raise measure.MeasureError(f"the spread needs two crystals, got {len(results)}")
    printed = {}
    for rm, figures in results.items():
        for name in FIGURES:
            if name not in figures:
                raise measure.MeasureError(f"no {name} for the crystal of Rm {rm:g} ohm")
            printed[named(rm, name)] = figures[name]
    strong, weak = sorted(results)
    printed["spread_pct"] = spread_pct(results[strong]["amp_mv"], results[weak]["amp_mv"])
    return printed


def settle_crystals():
    results = {}
    for rm in CRYSTALS_OHM:
        print(f"regulation: crystal of Rm {rm:g} ohm", flush=True)
        results[rm] = osc.settle(rm, clock=False, prefix=f"rm{rm:g}_")
    return figures_of(results)


def main():
    return osc.run_command("regulation", settle_crystals)


if __name__ == "__main__":
    sys.exit(main())
