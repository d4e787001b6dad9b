"""Block runs behind the oscillator model"""

import math
import os
import re
from pathlib import Path

import numpy as np

from xosc import measure, osc, probes, spice

F0 = measure.crystal_fs(spice.LM, spice.CM)
CYCLE = 1.0 / F0
WINDOW_CYCLES = 16
RAMP_US = 0.2


# Gm runs: each step settles for its length less the last 16 cycles, which are read. After an
# amplitude step the gain device's Gm is within 1 % in 1.5 us at tt, while XO's mean keeps moving.
# A 1 ns step moves no Gm of the table by more than 0.15 % from its value at 0.5 ns, and a 2.5 ns
# step by at most 0.72 % from its value at 1 ns (design notes, CI over its CPU budget).
GM_STEP_US = 2.5
GM_FIRST_US = 5.0
GM_TIME_STEP = "2.5n"

# I(A) runs take the same step: at 2.5 ns ICORE moves from its value at 1 ns by at most 1.3 % where
# it is above 1 uA, and by 3.4 % where it is least (16 nA, at the end of the cut).
REGULATOR_TIME_STEP = "2.5n"

# I(A) runs: a coarse pass over the whole range, then fine steps across every coarse interval where
# ICORE falls. Each step is read over its last 8 cycles, by when ICORE has moved at least 92 % of a
# coarse step and about 90 % of a fine one at tt, a lag of under 1 mV at the fine spacing.
REGULATOR_COARSE_MV = (0, 80, 150, 200, 240, 270, 300, 330, 360, 390, 430, 480)
REGULATOR_FIRST_US = 8.0
REGULATOR_STEP_US = 4.0
REGULATOR_FINE_STEP_US = 3.0
REGULATOR_CYCLES = 8
FINE_SHARE = 0.05
FINE_MOST = 24
FINE_JUMP_MV = 15.0
FILTER_FLOOR = 0.1

GAIN_DEVICES = ["XMG1", "XMG2", "XMG3"]
CORE_PINS = {"normal": "0 vdd", "screen": "vdd 0"}


class RunError(spice.SimulationError):
    pass


def fundamental(t, v, frequency, start, stop):
    """Complex peak amplitude of the fundamental of v over [start, stop], with a straight-line trend.

    The line and the sine are fitted together, weighted by each sample's share of the time. A line
    fitted first would take part of the sine with it, up to 24 / (2 pi n)^2 of its amplitude over
    n cycles (1 % over 8 cycles), by an amount that depends on the sine's phase.
    """
    t, v = clipped(t, v, start, stop)
    if t.size < 20:
        raise measure.MeasureError(f"too few samples for a fundamental between {start:.4g} and {stop:.4g} s")
    span = t[-1] - t[0]
    if abs(span * frequency - round(span * frequency)) > 0.05 or round(span * frequency) < 1:
        raise measure.MeasureError(f"a fundamental needs whole cycles, not {span * frequency:.2f}")
    steps = np.diff(t)
    weights = np.sqrt(np.concatenate(([steps[0]], steps[:-1] + steps[1:], [steps[-1]])) / 2)
    phase = 2 * np.pi * frequency * t
    basis = np.column_stack((np.ones_like(t), (t - t[0]) * frequency, np.cos(phase), np.sin(phase)))
    (_, _, cosine, sine), *_ = np.linalg.lstsq(basis * weights[:, None], v * weights, rcond=None)
    return complex(cosine, -sine)


def window_mean(t, v, start, stop):
    return measure.time_mean(*clipped(t, v, start, stop))


def clipped(t, v, start, stop):
    """The samples of v within [start, stop], with its two ends interpolated where the record covers them.

    A window's ends then fall on start and stop whatever the time step, so that a window of whole
    cycles holds whole cycles also where the step is a sizeable part of a cycle.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2:
        raise measure.MeasureError("a window needs two samples or more, with as many values as times")
    keep = (t > start) & (t < stop)
    times, values = t[keep], v[keep]
    if t[0] <= start:
        times, values = np.insert(times, 0, start), np.insert(values, 0, np.interp(start, t, v))
    if stop <= t[-1]:
        times, values = np.append(times, stop), np.append(values, np.interp(stop, t, v))
    return times, values


def steps_pwl(values, first_us, step_us, ramp_us=RAMP_US):
    """PWL text that holds each value for a step, with a short ramp into it, and each step's end in s.

    step_us is one length for every step after the first, or a list of them.
    """
    lengths = list(step_us) if isinstance(step_us, (list, tuple)) else [step_us] * (len(values) - 1)
    if len(lengths) != len(values) - 1:
        raise ValueError(f"{len(values)} values need {len(values) - 1} step lengths, not {len(lengths)}")
    points = [(0.0, values[0]), (first_us, values[0])]
    ends = [first_us]
    for value, length in zip(values[1:], lengths):
        start = ends[-1]
        ends.append(start + length)
        points += [(start + ramp_us, value), (ends[-1], value)]
    text = " ".join(f"{t:.4f}u {v:.6g}" for t, v in points)
    return f"pwl({text})", [end * 1e-6 for end in ends]


def core_fixture(mode, icore):
    """The core alone in the bench fixture, ICORE fed from the bench through 10 Mohm."""
    return spice.core_alone(f"xcore xi xo icore {CORE_PINS[mode]} vdd 0 xosc_core", icore)


# whole circuit at rest

def admittance_run(folder):
    """Y matrix across XI and XO of the whole circuit in its fixture, at rest, at f0.

    Returns the passive pi network (C1, C2, C3, g1, gds, Rf), the small-signal gm and the gain
    device's current per volt on XI and on XO. The network counts the fixture (load capacitors,
    pads and C0), the extracted core, the top level's wire loads and the inputs of the regulator
    and the comparator, all at their bias at rest. The gain device's own terminal current at XO
    is taken out of it, because the Gm runs read that current whole (drain conductance and the
    gate's coupling from XO included) at the real XO swing.
    """
    netlist = probed_netlist(folder)
    body = """* injections at f0, one pin at a time
Ixi 0 xi dc 0 ac 1
Ixo 0 xo dc 0 ac 0"""
    control = f"""ac lin 1 {F0:.6e} {F0:.6e}
wrdata y_xi.txt v(xi) v(xo) i(v.xtop.xcore.vgain)
alter @ixi[acmag] = 0
alter @ixo[acmag] = 1
ac lin 1 {F0:.6e} {F0:.6e}
wrdata y_xo.txt v(xi) v(xo) i(v.xtop.xcore.vgain)"""
    print("model: .ac of the whole circuit at rest", flush=True)
    spice.run(folder, "admittance", spice.top_deck("xosc pin admittance at rest", netlist, body, control))
    columns = [_read_ac(folder / f"{name}.txt") for name in ("y_xi", "y_xo")]
    voltages = np.array([[columns[0][0], columns[1][0]], [columns[0][1], columns[1][1]]])
    drain = -np.array([columns[0][2], columns[1][2]])
    gain = np.linalg.solve(voltages.T, drain)
    return passive_network(np.linalg.inv(voltages), gain)


def _read_ac(path):
    """V(xi), V(xo) and the gain device's probe current of a one-point .ac wrdata file."""
    text = Path(path).read_text().split() if Path(path).exists() else []
    if len(text) != 9:
        raise measure.MeasureError(f"{path}: expected one .ac point of three complex vectors")
    values = [float(field) for field in text]
    return tuple(complex(values[index + 1], values[index + 2]) for index in (0, 3, 6))


def passive_network(y, gain=(0.0, 0.0), omega=2 * math.pi * F0):
    """Pi network of a two-port Y matrix without the gain device's current gain[0] V(xi) + gain[1] V(xo).

    Y11 = y1 + y3, Y12 = -y3, Y21 = gm - y3 and Y22 = y2 + y3, where the gain device makes
    up gm and part of Y22.
    """
    y1 = y[0, 0] + y[0, 1]
    y2 = y[1, 1] - gain[1] + y[0, 1]
    y3 = -y[0, 1]
    if y3.real <= 0:
        raise measure.MeasureError(f"the conductance across the pins is not positive ({y3.real:.3g} S)")
    return {
        "c1": y1.imag / omega,
        "c2": y2.imag / omega,
        "c3": y3.imag / omega,
        "g1": y1.real,
        "gds": y2.real,
        "rf": 1 / y3.real,
    }, complex(y[1, 0] - y[0, 1]), complex(gain[0]), complex(gain[1])


# regulator

def regulator_steps(folder, name, amplitudes_mv, lengths_us):
    """XI amplitude and mean ICORE at the end of each step of one stepped run of the regulator alone.

    Also returns the record (time, ICORE) and the steps' ends, for timing the filter.
    """
    envelope, ends = steps_pwl([a * 1e-3 for a in amplitudes_mv], REGULATOR_FIRST_US, lengths_us)
    stop = ends[-1] * 1e6
    body = f"""* supply and bias as in the fixture
Vsupply vsrc 0 {{vdd}}
Rsupply vsrc vdd 1
Vref vref 0 {{vdd}}
Ibias vref ibias 10u
Rbias ibias 0 10meg
Cbias ibias 0 1p

* stepped swing at XI through a source resistance
Venv env 0 {envelope}
Bsig xs 0 v = 0.8 + v(env)*sin(2*pi*{F0:.6e}*time)
Rsig xs xi 300

* core input stand-in, as in the regulator sweep
Xload dn dn vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=41.2 ps=41.2
Vmeas dn icore 0

xreg xi ibias icore enable vdd 0 xosc_reg
Cenable enable 0 5f

* The rectifier's gate is biased through a large resistor, and Newton's default reltol of 1e-3 left
* a steady error current there on this deck's regular time steps: its mean moved by 3 mV, and ICORE
* in the cut by 40 % (13.5 against 22.7 uA at 299 mV, ff_125C_1v98). At 1e-4 ICORE holds within
* 0.2 % from 0.25 to 1 ns steps.
.option reltol=1e-4"""
    control = f"""save v(xi) i(vmeas)
tran {REGULATOR_TIME_STEP} {stop:.4f}u 0 {REGULATOR_TIME_STEP}
wrdata {name}.txt v(xi) i(vmeas)"""
    print(f"model: regulator alone, {len(amplitudes_mv)} XI amplitudes from {min(amplitudes_mv):.0f} to "
          f"{max(amplitudes_mv):.0f} mV, {stop:.0f} us", flush=True)
    cpu = spice.run(folder, name, spice.block_deck("xosc_reg ICORE against the XI amplitude", body, control))
    print(f"model: {name} run took {cpu:.1f} CPU-s", flush=True)
    data = measure.read_wrdata(Path(folder) / f"{name}.txt", 4)
    t, xi, icore = data[:, 0], data[:, 1], data[:, 3]
    measured, currents = [], []
    for end in ends:
        start = end - REGULATOR_CYCLES * CYCLE
        measured.append(abs(fundamental(t, xi, F0, start, end)))
        currents.append(window_mean(t, icore, start, end))
    return measured, currents, (t, icore, ends)


def fine_amplitudes(amplitudes_mv, currents, share=FINE_SHARE, most=FINE_MOST):
    """Amplitudes of the fine pass, in mV: every coarse interval where ICORE moves by more than
    share of its range, split evenly so that each step moves it by about that share, ends included.

    The share is widened until at most `most` amplitudes remain.
    """
    span = max(currents) - min(currents)
    if span <= 0:
        return []
    pairs = list(zip(amplitudes_mv, currents))
    while True:
        chosen = set()
        for (low, low_current), (high, high_current) in zip(pairs, pairs[1:]):
            count = math.ceil(abs(high_current - low_current) / (share * span) - 1e-9)
            if count >= 2:
                chosen.update(round(low + (high - low) * k / count, 3) for k in range(count + 1))
        if len(chosen) <= most:
            return sorted(chosen)
        share *= 1.25


def fine_lengths(amplitudes_mv):
    """Step lengths of the fine pass: short after a small step, the coarse length after a jump."""
    steps = np.diff(amplitudes_mv)
    return [REGULATOR_FINE_STEP_US if step <= FINE_JUMP_MV else REGULATOR_STEP_US for step in steps]


def filter_step(currents):
    """Index of the coarse step to time the filter on: the largest fall of ICORE to a level above
    FILTER_FLOOR of its largest value, where the regulator still conducts, or else the largest fall.

    A fall counts from 2 % of the largest value up, so a flat I(A) has none.
    """
    largest = max(currents)
    falls = [(currents[k - 1] - currents[k], k) for k in range(1, len(currents))
             if currents[k - 1] - currents[k] > 0.02 * largest]
    if not falls:
        raise measure.MeasureError("ICORE never falls by 2 % in one step, so the filter cannot be timed: "
                                   + ", ".join(f"{current * 1e6:.2f}" for current in currents) + " uA")
    conducting = [fall for fall in falls if currents[fall[1]] > FILTER_FLOOR * largest]
    return max(conducting or falls)[1]


def merged_table(coarse, fine):
    """Points (aimed mV, measured V, A) of both passes by measured amplitude, the coarse ones that the
    fine pass aimed at again left out."""
    again = {round(aimed, 3) for aimed, _, _ in fine}
    points = [point for point in coarse if round(point[0], 3) not in again] + list(fine)
    return sorted(points, key=lambda point: point[1])


def regulator_run(folder):
    """ICORE against the XI amplitude, stepped finely where it falls, with the filter time from a coarse step."""
    coarse_mv = list(REGULATOR_COARSE_MV)
    measured, currents, (t, icore, ends) = regulator_steps(folder, "regulator", coarse_mv, REGULATOR_STEP_US)
    coarse = list(zip(coarse_mv, measured, currents))
    index = filter_step(currents)
    filter_tau = step_time(t, icore, ends[index - 1], ends[index])

    # step finely where ICORE falls
    fine_mv = fine_amplitudes(coarse_mv, currents)
    fine = []
    if len(fine_mv) >= 2:
        measured, currents, _ = regulator_steps(folder, "regulator_fine", fine_mv, fine_lengths(fine_mv))
        fine = list(zip(fine_mv, measured, currents))
    points = merged_table(coarse, fine)
    return (np.array([point[1] for point in points]), np.array([point[2] for point in points]), filter_tau,
            len(fine))


def step_time(t, current, before_end, after_end):
    """Time from the middle of a step's ramp until the cycle mean has moved 63 % of the way."""
    before = window_mean(t, current, before_end - WINDOW_CYCLES * CYCLE, before_end)
    after = window_mean(t, current, after_end - WINDOW_CYCLES * CYCLE, after_end)
    if abs(after - before) < 0.02 * abs(before):
        raise measure.MeasureError("the filter step moved ICORE by under 2 %")
    keep = (t >= before_end) & (t <= after_end)
    smooth = measure.local_mean(t[keep], current[keep], CYCLE)
    level = before + 0.632 * (after - before)
    crossed = np.nonzero((smooth - level) * np.sign(after - before) >= 0)[0]
    if crossed.size == 0:
        raise measure.MeasureError("ICORE never moved 63 % of its step")
    return float(t[keep][crossed[0]] - before_end - RAMP_US * 1e-6 / 2)


# core

def gain_fingers():
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    schematic = (spice.ROOT / "cells" / "xosc_core.sp").read_text()
    return probes.fingers(netlist, "xosc_core", GAIN_DEVICES, schematic)


def split_drain(netlist_text, found):
    """Copy of the netlist with the gain fingers' XO terminals joined to XO through Vgain.

    The probe then reads the gain device's whole terminal current at XO, in .ac as well as in
    a transient, and the circuit is unchanged.
    """
    def move(fields):
        terminals = [index for index in (1, 3) if fields[index].lower() == "xo"]
        if len(terminals) != 1:
            raise RunError(f"{fields[0]} of the gain device has no single channel terminal on XO: {' '.join(fields)}")
        fields[terminals[0]] = "xo_gain"
        return fields

    try:
        return probes.rewired(netlist_text, "xosc_core", found, move, ["Vgain xo_gain XO 0"])
    except probes.ProbeError as error:
        raise RunError(str(error)) from None


def probed_netlist(folder):
    path = Path(folder) / "cells_probed.spice"
    path.write_text(split_drain(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), gain_fingers()))
    return path


def transconductance_run(folder, mode, currents, amplitudes):
    """Gm of the gain device, fundamental of its current at XO over XI's, on a grid of ICORE and amplitude.

    The amplitudes run up at the first current, down at the next, and so on, so that no step
    jumps far.
    """
    schedule = []
    for index, current in enumerate(currents):
        order = amplitudes if index % 2 == 0 else amplitudes[::-1]
        schedule += [(current, amplitude) for amplitude in order]
    # The current drive stands in for the motional arm. It is set from the XI amplitude aimed at,
    # as osc's starting current is, and the run reads back what XI really did.
    drive, ends = steps_pwl([1e3 * osc.motional_current(a) for _, a in schedule], GM_FIRST_US, GM_STEP_US)
    icore, _ = steps_pwl([current for current, _ in schedule], GM_FIRST_US, GM_STEP_US)
    stop = ends[-1] * 1e6
    netlist = probed_netlist(folder)
    body = f"""{core_fixture(mode, icore)}

* current drive across the pins in place of the motional arm, amplitude in mA
Venv env 0 {drive}
Bport xo xi i = 1e-3*v(env)*sin(2*pi*{F0:.6e}*time)"""
    control = f"""save v(xi) i(v.xcore.vgain)
tran {GM_TIME_STEP} {stop:.4f}u 0 {GM_TIME_STEP}
let drain = -i(v.xcore.vgain)
wrdata gm_{mode}.txt v(xi) drain"""
    print(f"model: core alone, SCREEN {mode}, {len(schedule)} steps, {stop:.0f} us", flush=True)
    cpu = spice.run(folder, f"gm_{mode}", spice.block_deck(f"xosc_core large-signal Gm, SCREEN {mode}", body, control, netlist=netlist))
    print(f"model: Gm run took {cpu:.1f} CPU-s", flush=True)
    data = measure.read_wrdata(folder / f"gm_{mode}.txt", 4)
    t, xi, drain = data[:, 0], data[:, 1], data[:, 3]
    sweeps = {}
    for (current, _), end in zip(schedule, ends):
        start = end - WINDOW_CYCLES * CYCLE
        v = fundamental(t, xi, F0, start, end)
        i = fundamental(t, drain, F0, start, end)
        sweeps.setdefault(current, ([], []))
        sweeps[current][0].append(abs(v))
        sweeps[current][1].append(i / v)
    return sweeps


# noise

def noise_run(folder, icore):
    """Open-circuit noise across the pins at f0, with the core at a settled ICORE.

    Returns the white and 1/f parts of the port noise (V^2/Hz) and the resistors' share.
    """
    body = f"""{core_fixture("normal", f"dc {icore:.6e}")}

* port in place of the motional arm
Iport xo xi dc 0 ac 1"""
    control = f"""noise v(xi,xo) iport lin 1 {F0:.6e} {F0:.6e} 1
print all > noise_parts.txt"""
    print(f"model: .noise of the core at ICORE {icore * 1e6:.2f} uA", flush=True)
    spice.run(folder, "noise", spice.block_deck("xosc_core noise across the pins", body, control, sparse=True))
    log = (folder / "noise.log").read_text(errors="replace")
    if "Using SPARSE" not in log:
        raise RunError("the .noise run did not use the sparse solver; see noise.log")
    return noise_parts((folder / "noise_parts.txt").read_text(errors="replace"))


def noise_parts(text):
    """White, 1/f and res_high_po parts of a noise run's `print all`, checked against its total.

    Each generator's value is a noise density (V/sqrt(Hz)), and the leaves (the names that no
    other name extends) add in power. A density printed as nan is left out and named: .noise
    gives a fully-on switch a small negative thermal power, whose root cannot be printed.
    """
    values = {}
    for name, value in re.findall(r"^\s*(\S+)\s*=\s*(\S+)\s*$", text, re.MULTILINE):
        try:
            values[name.lower()] = float(value)
        except ValueError:
            raise measure.MeasureError(f"noise value of {name} is not a number: {value}") from None
    total = values.get("onoise_spectrum")
    if total is None or not math.isfinite(total) or total <= 0:
        raise measure.MeasureError("the noise run gave no usable onoise_spectrum")
    generators = sorted(name for name in values if name.startswith("onoise.") or name.startswith("onoise_r."))
    if not generators:
        raise measure.MeasureError("the noise run listed no noise generators")
    leaves = [name for name in generators
              if not any(other != name and (other.startswith(name + ".") or other.startswith(name + "_")) for other in generators)]
    skipped = [name for name in leaves if math.isnan(values[name])]
    leaves = [name for name in leaves if name not in skipped]
    flicker = sum(values[name] ** 2 for name in leaves if name.endswith("1overf"))
    white = sum(values[name] ** 2 for name in leaves if not name.endswith("1overf"))
    resistors = sum(values[name] ** 2 for name in leaves if name.startswith("onoise_r.") and name.endswith("thermal"))
    if not all(math.isfinite(x) for x in (flicker, white)) or abs(flicker + white - total ** 2) > 0.02 * total ** 2:
        raise measure.MeasureError(f"the generators add to {math.sqrt(flicker + white):.4g} V/rtHz, "
                                   f"not the total {total:.4g} V/rtHz")
    return white, flicker, resistors, skipped
