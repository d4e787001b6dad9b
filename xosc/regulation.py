"""Settled point with a strong and a weak crystal"""

import sys

from xosc import measure, osc, probes, spice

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


def main():
    problem = spice.missing_environment("regulation")
    if problem:
        print(problem, file=sys.stderr)
        return 2
    start = spice.child_cpu_seconds()
    try:
        results = {}
        for rm in CRYSTALS_OHM:
            print(f"regulation: crystal of Rm {rm:g} ohm", flush=True)
            results[rm] = osc.settle(rm, clock=False, prefix=f"rm{rm:g}_")
        printed = figures_of(results)
    except (osc.SimulationError, measure.MeasureError, probes.ProbeError, OSError) as error:
        print(f"regulation: {error}", file=sys.stderr)
        return 1
    print(f"regulation: {spice.child_cpu_seconds() - start:.1f} CPU-s in all", flush=True)
    for name, value in printed.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
