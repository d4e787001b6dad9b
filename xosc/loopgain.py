"""Loop gain from a double injection"""

import numpy as np

from xosc.measure import MeasureError


def return_ratio(v_driven, v_input, i_probe):
    """Return ratio T from voltage and current injection at one break.

    The break joins the driving side (v_driven) to the loop's input (v_input)
    through a series voltage probe, positive at the input. v_driven and
    v_input come from the run with the voltage probe at 1; i_probe is the
    probe's branch current, from input to driving side, in the run with 1 A
    injected into the input and the voltage probe at 0.
    """
    v_driven = np.asarray(v_driven, dtype=complex)
    v_input = np.asarray(v_input, dtype=complex)
    i_probe = np.asarray(i_probe, dtype=complex)
    if not v_driven.shape == v_input.shape == i_probe.shape:
        raise MeasureError("the injection runs must cover the same frequencies")
    voltage_ratio = -v_driven / v_input
    current_ratio = i_probe / (1.0 - i_probe)
    return (voltage_ratio * current_ratio - 1.0) / (voltage_ratio + current_ratio + 2.0)


def phase_margin(freq, loop):
    """Phase margin in degrees and crossover in Hz of a negative-feedback return ratio."""
    freq = np.asarray(freq, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if freq.shape != loop.shape or freq.size < 2:
        raise MeasureError("phase margin needs matching frequency and loop arrays")
    if not loop[0].real > 0:
        raise MeasureError(f"Re T is {loop[0].real:.3g} at the lowest frequency, not positive: "
                           f"the loop's feedback is not negative there")
    magnitude = np.abs(loop)
    if magnitude[0] <= 1.0:
        raise MeasureError(f"loop gain is {magnitude[0]:.3g} at the lowest frequency, not above 1")
    below = np.nonzero(magnitude < 1.0)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls below 1 over the sweep")
    index = below[0]
    log_f = np.log10(freq[index - 1:index + 1])
    log_m = np.log10(magnitude[index - 1:index + 1])
    crossover = 10 ** np.interp(0.0, log_m[::-1], log_f[::-1])
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase_at = np.interp(np.log10(crossover), np.log10(freq), phase)
    return float(180.0 + phase_at), float(crossover)
