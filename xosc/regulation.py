"""Envelope and settled point with a strong and a weak crystal"""

import sys

from xosc import envelope_post, measure, osc

CRYSTALS_OHM = (50.0, 115.0)

# Each crystal's run is the envelope bench's: Lm started at 0.76 mA, about 200 mV peak on XI, from
# the operating point, 120 us at the envelope step (benches/envelope.sp, which says why 120 us). The
# settled figures are read over its last LATE_SPAN_US and scaled to the final value of the fit to
# its tail.
START_MA = 0.76
STEP = "2.5n"
STOP_US = 120.0
LATE_SPAN_US = osc.LATE_SPAN_US

# figures printed for each crystal, with its Rm in the name
SETTLED_FIGURES = ("amp_mv", "gate_mv", "drive_uw", "vds_margin_v")
ENVELOPE_FIGURES = ("final_gap_pct", "tail_tau_us")
SETTLED_ONLY = ("overshoot_pct", "hunting_cycles")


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
    """Printed figures from the figures of each crystal's run, {rm: figures}.

    Overshoot and hunting are printed only where the run settled (envelope_post.settling), so a
    row on them fails for want of its figure where it did not.
    """
    if len(results) != 2:
        raise measure.MeasureError(f"the spread needs two crystals, got {len(results)}")
    printed = {}
    for rm, figures in results.items():
        for name in SETTLED_FIGURES + ENVELOPE_FIGURES:
            if name not in figures:
                raise measure.MeasureError(f"no {name} for the crystal of Rm {rm:g} ohm")
            printed[named(rm, name)] = figures[name]
        for name in SETTLED_ONLY:
            if name in figures:
                printed[named(rm, name)] = figures[name]
    strong, weak = sorted(results)
    printed["spread_pct"] = spread_pct(results[strong]["amp_mv"], results[weak]["amp_mv"])
    return printed


def crystal_run(rm):
    """Envelope and settled figures of one 120 us run with a crystal of Rm."""
    found = osc.gain_fingers()
    columns = osc.simulate(f"rm{rm:g}", START_MA, STEP, STOP_US, osc.settled_vectors(found, clock=False), rm, edges=False)

    figures = envelope_post.settling(columns["time"], columns["v(xi)"])
    if "overshoot_pct" not in figures:
        print(f"regulation: the run with Rm {rm:g} ohm ends {figures['final_gap_pct']:.1f} % from its fitted "
              f"final value, so overshoot and hunting are not read", flush=True)

    # settled figures over the last cycles, scaled from their XI amplitude to the fitted final value
    late = osc.window(columns, STOP_US - LATE_SPAN_US)
    end_mv, _ = osc.envelope_point(late, "v(xi)")
    gate_mv, _ = osc.envelope_point(late, f"v({osc.GAIN_GATE})")
    motional_ma, _ = osc.envelope_point(late, "i(lm)")
    figures.update(osc.settled_figures(figures["settled_mv"], end_mv, gate_mv, motional_ma * 1e-3, rm))
    figures.update(osc.late_figures(late, found))
    print(f"regulation: Rm {rm:g} ohm settles at {figures['amp_mv']:.1f} mV (XI {end_mv:.1f} mV over the last "
          f"{LATE_SPAN_US:g} us), tail time constant {figures['tail_tau_us']:.1f} us", flush=True)
    return figures


def settle_crystals():
    return figures_of({rm: crystal_run(rm) for rm in CRYSTALS_OHM})


def main():
    return osc.run_command("regulation", settle_crystals)


if __name__ == "__main__":
    sys.exit(main())
