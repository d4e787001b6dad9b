"""Behavioural model of the oscillator"""

import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

from xosc import measure, model_runs as runs, osc, probes, spice

LM, CM, RM = spice.LM, spice.CM, spice.RM
C0 = 5e-12
BOLTZMANN = 1.380649e-23
T0 = 290.0
OMEGA = 1.0 / math.sqrt(LM * CM)

# equations

def core_voltages(gm, c1, c2, c3, omega=OMEGA, gds=0.0, rf=math.inf, g1=0.0):
    """XI and XO voltages for one ampere driven from XO through the crystal into XI.

    The core is the Pierce pi network: C1 and g1 from XI to ground, C2 and gds from XO to
    ground, C3 and Rf across the pins, and gm from XI into the XO node.
    """
    y1 = g1 + 1j * omega * c1
    y2 = gds + 1j * omega * c2
    y3 = (0.0 if math.isinf(rf) else 1.0 / rf) + 1j * omega * c3
    determinant = (y1 + y3) * (y2 + y3) - y3 * (y3 - gm)
    if determinant == 0:
        raise measure.MeasureError("the core network has no finite impedance")
    v_xi = ((y2 + y3) - y3) / determinant
    v_xo = (-(y1 + y3) - (gm - y3)) / determinant
    return v_xi, v_xo


def core_impedance(gm, c1, c2, c3, omega=OMEGA, gds=0.0, rf=math.inf, g1=0.0):
    """Impedance Zc that the motional arm sees across the pins."""
    v_xi, v_xo = core_voltages(gm, c1, c2, c3, omega, gds, rf, g1)
    return v_xi - v_xo


def drive_level(rm, motional_amplitude):
    """Power in Rm for a peak motional current."""
    return rm * motional_amplitude ** 2 / 2


def loaded_q(lm, rm, passive_resistance, omega=OMEGA):
    """Q of the crystal with the loss of the core's pin network in series, the gain device carrying no signal."""
    loss = rm + passive_resistance
    if loss <= 0:
        raise measure.MeasureError(f"the loop loss Rm + Re Zc(gm = 0) = {loss:.3g} ohm is not positive")
    return omega * lm / loss


def leeson(offset, f0, ql, power, noise_factor, corner, temperature=T0):
    """Single-sideband phase noise in dBc/Hz at a frequency offset."""
    if min(offset, f0, ql, power, noise_factor) <= 0 or corner < 0:
        raise measure.MeasureError("Leeson needs positive offset, f0, QL, power and F, and a corner of 0 or more")
    floor = 2 * noise_factor * BOLTZMANN * temperature / power
    resonator = 1 + (f0 / (2 * ql * offset)) ** 2
    flicker = 1 + corner / offset
    return 10 * math.log10(floor * resonator * flicker)


def thermal_amplitude(temperature, c1, c3, lm=LM, omega=OMEGA):
    """Peak XI amplitude of the motional arm's thermal energy, the growing mode's start.

    Lm holds kT, so its peak current is sqrt(2 kT / Lm), and XI carries Im / (w (C1 + 2 C3)).
    """
    if min(temperature, c1, lm, omega) <= 0 or c3 < 0:
        raise measure.MeasureError("the thermal amplitude needs a positive temperature, C1, Lm and w, and C3 of 0 or more")
    return math.sqrt(2 * BOLTZMANN * temperature / lm) / (omega * (c1 + 2 * c3))


def noise_factor(port_white, rm, temperature=T0):
    """F: total white noise referred in series with Rm at f0, over Rm's own 4kTRm.

    port_white is the core's open-circuit noise voltage across the pins (V^2/Hz), which
    adds in series with the motional arm.
    """
    reference = 4 * BOLTZMANN * temperature * rm
    return (reference + port_white) / reference


def flicker_corner(frequency, port_flicker, port_white, rm, temperature=T0):
    """Offset where the 1/f part of the referred noise equals its white part (Rm included)."""
    white = 4 * BOLTZMANN * temperature * rm + port_white
    return frequency * port_flicker / white


def settled_amplitude(growth, low, high, step=0.5e-3):
    """Lowest amplitude in [low, high] where growth(A) falls through zero as A rises.

    growth(A) is Rm + Re Zc at amplitude A (negative while the envelope grows), so the
    settled point is stable where it turns from negative to positive.
    """
    grid = np.arange(low, high + step / 2, step)
    values = np.array([growth(a) for a in grid])
    if not np.all(np.isfinite(values)):
        raise measure.MeasureError("the loss is not finite over the amplitude range")
    turns = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    if turns.size == 0:
        raise measure.MeasureError(f"Rm + Re Zc never turns positive between {low * 1e3:.0f} and {high * 1e3:.0f} mV")
    a, b = grid[turns[0]], grid[turns[0] + 1]
    for _ in range(50):
        middle = (a + b) / 2
        if growth(middle) < 0:
            a = middle
        else:
            b = middle
    return (a + b) / 2


def envelope_run(loss, regulator, filter_tau, start, stop, lm=LM):
    """Envelope A(t) and ICORE I(t) from dA/dt = -(A / 2Lm) loss(A, I) and dI/dt = (I(A) - I) / tau.

    loss(A, I) is Rm + Re Zc. Fourth-order Runge-Kutta on a fixed step that resolves the filter.
    """
    if filter_tau <= 0 or start <= 0 or stop <= 0:
        raise measure.MeasureError("the envelope run needs a positive filter time, start amplitude and length")

    def slope(a, i):
        return -a / (2 * lm) * loss(a, i), (regulator(a) - i) / filter_tau

    step = min(filter_tau / 2, stop / 2000)
    count = int(math.ceil(stop / step))
    times = np.linspace(0.0, count * step, count + 1)
    amplitudes = np.empty(count + 1)
    currents = np.empty(count + 1)
    a, i = start, regulator(start)
    amplitudes[0], currents[0] = a, i
    for n in range(count):
        k1 = slope(a, i)
        k2 = slope(a + step / 2 * k1[0], i + step / 2 * k1[1])
        k3 = slope(a + step / 2 * k2[0], i + step / 2 * k2[1])
        k4 = slope(a + step * k3[0], i + step * k3[1])
        a += step / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
        i += step / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
        amplitudes[n + 1], currents[n + 1] = a, i
    return times, amplitudes, currents


def rise_time(times, amplitudes, target):
    """First time the envelope reaches target, interpolated between steps."""
    reached = np.nonzero(amplitudes >= target)[0]
    if reached.size == 0:
        raise measure.MeasureError(f"the envelope never reaches {target * 1e3:.1f} mV")
    n = reached[0]
    if n == 0:
        return float(times[0])
    fraction = (target - amplitudes[n - 1]) / (amplitudes[n] - amplitudes[n - 1])
    return float(times[n - 1] + fraction * (times[n] - times[n - 1]))


def overshoot_pct(amplitudes, final):
    """Peak of the envelope above its final value, in percent."""
    return max(0.0, 100 * (float(np.max(amplitudes)) - final) / final)


# tables

class Transconductance:
    """Large-signal Gm(A, I) of the core from block runs, one amplitude sweep per ICORE.

    Below the smallest amplitude run Gm is held, above the largest it falls as 1/A (a class-C
    device whose fundamental current no longer grows), and it is linear in ICORE, beyond the
    runs too.
    """

    def __init__(self, sweeps):
        if len(sweeps) < 2:
            raise measure.MeasureError("a Gm table needs two ICORE values or more")
        self.currents = np.array(sorted(sweeps))
        self.sweeps = []
        for current in self.currents:
            amplitudes, gms = sweeps[current]
            amplitudes = np.asarray(amplitudes, dtype=float)
            gms = np.asarray(gms, dtype=complex)
            order = np.argsort(amplitudes)
            amplitudes, gms = amplitudes[order], gms[order]
            if amplitudes.size < 3 or np.any(np.diff(amplitudes) <= 0) or amplitudes[0] <= 0:
                raise measure.MeasureError(f"the Gm sweep at {current * 1e6:.2f} uA needs three rising positive amplitudes")
            if not np.all(np.isfinite(gms)):
                raise measure.MeasureError(f"the Gm sweep at {current * 1e6:.2f} uA holds a value that is not finite")
            self.sweeps.append((amplitudes, gms))

    def at_current_index(self, index, amplitude):
        amplitudes, gms = self.sweeps[index]
        if amplitude > amplitudes[-1]:
            return gms[-1] * amplitudes[-1] / amplitude
        return complex(np.interp(amplitude, amplitudes, gms.real), np.interp(amplitude, amplitudes, gms.imag))

    def __call__(self, amplitude, current):
        index = int(np.clip(np.searchsorted(self.currents, current) - 1, 0, self.currents.size - 2))
        low, high = self.currents[index], self.currents[index + 1]
        weight = (current - low) / (high - low)
        return (1 - weight) * self.at_current_index(index, amplitude) + weight * self.at_current_index(index + 1, amplitude)


class Regulator:
    """ICORE against the XI amplitude, linear between the runs and held beyond them."""

    def __init__(self, amplitudes, currents):
        amplitudes = np.asarray(amplitudes, dtype=float)
        currents = np.asarray(currents, dtype=float)
        if amplitudes.size < 3 or amplitudes.shape != currents.shape or np.any(np.diff(amplitudes) <= 0):
            raise measure.MeasureError("an I(A) table needs three rising amplitudes or more")
        if not np.all(np.isfinite(currents)):
            raise measure.MeasureError("the I(A) table holds a value that is not finite")
        self.amplitudes, self.currents = amplitudes, currents

    def __call__(self, amplitude):
        return float(np.interp(amplitude, self.amplitudes, self.currents))


def write_tables(path, passive, regulator, filter_tau, tables):
    """Tables of a run, as the model reads them back."""
    lines = ["# xosc model tables", "# passive network across the pins, from the whole circuit's .ac at rest"]
    for name in ("c1", "c2", "c3", "g1", "gds", "rf"):
        lines.append(f"passive {name} {passive[name]:.6e}")
    lines.append("# regulator: XI amplitude (V), ICORE (A)")
    lines.append(f"filter_tau {filter_tau:.6e}")
    for amplitude, current in zip(regulator.amplitudes, regulator.currents):
        lines.append(f"icore {amplitude:.6e} {current:.6e}")
    lines.append("# core: mode, ICORE (A), XI amplitude (V), Gm real and imaginary (S)")
    for mode, table in tables.items():
        for current, (amplitudes, gms) in zip(table.currents, table.sweeps):
            for amplitude, gm in zip(amplitudes, gms):
                lines.append(f"gm {mode} {current:.6e} {amplitude:.6e} {gm.real:.6e} {gm.imag:.6e}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_tables(path):
    """Passive network, I(A) table, filter time and Gm tables from a tables file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from None
    passive, icore, sweeps, filter_tau = {}, [], {}, None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            if fields[0] == "passive" and len(fields) == 3:
                passive[fields[1]] = float(fields[2])
            elif fields[0] == "filter_tau" and len(fields) == 2:
                filter_tau = float(fields[1])
            elif fields[0] == "icore" and len(fields) == 3:
                icore.append((float(fields[1]), float(fields[2])))
            elif fields[0] == "gm" and len(fields) == 6:
                current, amplitude = float(fields[2]), float(fields[3])
                gm = complex(float(fields[4]), float(fields[5]))
                sweeps.setdefault(fields[1], {}).setdefault(current, ([], []))
                sweeps[fields[1]][current][0].append(amplitude)
                sweeps[fields[1]][current][1].append(gm)
            else:
                raise ValueError
        except ValueError:
            raise measure.MeasureError(f"{path}:{number}: not a table line: {line.strip()!r}") from None
    missing = [name for name in ("c1", "c2", "c3", "g1", "gds", "rf") if name not in passive]
    if missing or filter_tau is None or not icore or not sweeps:
        raise measure.MeasureError(f"{path}: incomplete tables (missing {', '.join(missing) or 'a table'})")
    if not all(math.isfinite(value) for value in passive.values()) or not filter_tau > 0:
        raise measure.MeasureError(f"{path}: a passive value or the filter time is not usable")
    icore.sort()
    regulator = Regulator([a for a, _ in icore], [i for _, i in icore])
    tables = {mode: Transconductance(sweep) for mode, sweep in sweeps.items()}
    return passive, regulator, filter_tau, tables


class Model:
    """The oscillator at one corner, from its tables."""

    def __init__(self, passive, regulator, filter_tau, tables, rm=RM):
        self.passive, self.regulator, self.filter_tau, self.tables, self.rm = passive, regulator, filter_tau, tables, rm

    def voltages(self, gm):
        p = self.passive
        return core_voltages(gm, p["c1"], p["c2"], p["c3"], OMEGA, p["gds"], p["rf"], p["g1"])

    def impedance(self, gm):
        v_xi, v_xo = self.voltages(gm)
        return v_xi - v_xo

    def loss(self, mode, rm=None):
        """Rm + Re Zc(A, I) of one mode, with the model's crystal unless rm is given."""
        table = self.tables[mode]
        rm = self.rm if rm is None else rm
        return lambda amplitude, current: rm + self.impedance(table(amplitude, current)).real

    def settled(self, mode, rm=None):
        loss = self.loss(mode, rm)
        low = 1e-3
        high = 2 * max(amplitudes[-1] for amplitudes, _ in self.tables[mode].sweeps)
        return settled_amplitude(lambda a: loss(a, self.regulator(a)), low, high)

    def motional_current(self, mode, amplitude):
        """Peak motional current that gives a peak XI amplitude."""
        gm = self.tables[mode](amplitude, self.regulator(amplitude))
        v_xi, _ = self.voltages(gm)
        return amplitude / abs(v_xi)

    def loaded_q(self):
        return loaded_q(LM, self.rm, self.impedance(0.0).real)

    def load_ppm(self, mode, amplitude):
        """f_L over fs with CL from Im Zc at the settled point, C0 being part of Zc."""
        gm = self.tables[mode](amplitude, self.regulator(amplitude))
        reactance = self.impedance(gm).imag
        if reactance >= 0:
            raise measure.MeasureError(f"the core is not capacitive at the settled point (Im Zc {reactance:.1f} ohm)")
        total = -1 / (OMEGA * reactance)
        fs = measure.crystal_fs(LM, CM)
        return (measure.load_frequency(fs, CM, C0, total - C0) / fs - 1) * 1e6, total - C0

    def start_up(self, mode, start, stop):
        return envelope_run(self.loss(mode), self.regulator, self.filter_tau, start, stop)


# bench

NORMAL_AMPLITUDES = (0.02, 0.10, 0.18, 0.24, 0.28, 0.32, 0.36, 0.42)
SCREEN_AMPLITUDES = (0.02, 0.06, 0.10, 0.15, 0.20, 0.26, 0.32)
NORMAL_SHARES = (1.0, 0.5, 0.25)
SCREEN_SHARES = (1.0, 0.5)
OFFSETS_HZ = np.logspace(1, 6, 26)
BRACKET = (0.96, 1.04)
TRANSISTOR_RUNS = 6
SETTLE_SPANS = 3.0
PRINTED_RM_OHM = (50, 100, 115)
CURVE_RM_OHM = range(40, 131, 5)


def build_tables(folder):
    """Block runs at this corner, written to model_tables.txt and read back.

    The Gm runs take ICORE at shares of its start value, since the settled points of crystals from
    strong to weak lie down the regulator's cut. SCREEN mode keeps the pin network of normal mode,
    since the units that it switches off stay in place.
    """
    passive, gm_rest, gain_xi, gain_xo = runs.admittance_run(folder)
    print(f"model: pins at rest: C1 {passive['c1'] * 1e12:.2f} pF, C2 {passive['c2'] * 1e12:.2f} pF, "
          f"C3 {passive['c3'] * 1e12:.2f} pF, Rf {passive['rf'] / 1e3:.1f} kohm, gds {passive['gds'] * 1e6:.1f} uS, "
          f"small-signal gm {gm_rest.real * 1e3:.3f}{gm_rest.imag * 1e3:+.3f}j mS; gain device "
          f"{gain_xi.real * 1e3:.3f}{gain_xi.imag * 1e3:+.3f}j mS from XI, "
          f"{gain_xo.real * 1e6:.1f}{gain_xo.imag * 1e6:+.1f}j uS from XO", flush=True)
    amplitudes, currents, filter_tau, fine = runs.regulator_run(folder)
    regulator = Regulator(amplitudes, currents)
    start = regulator(0.0)
    print(f"model: I(A) from {amplitudes.size} points, {fine} of them fine; ICORE {start * 1e6:.2f} uA at rest, "
          f"filter {filter_tau * 1e6:.2f} us", flush=True)
    tables = {
        "normal": Transconductance(runs.transconductance_run(folder, "normal", [start * share for share in NORMAL_SHARES],
                                                             NORMAL_AMPLITUDES)),
        "screen": Transconductance(runs.transconductance_run(folder, "screen", [start * share for share in SCREEN_SHARES],
                                                             SCREEN_AMPLITUDES)),
    }
    write_tables(folder / "model_tables.txt", passive, regulator, filter_tau, tables)
    return read_tables(folder / "model_tables.txt")


def start_up(model, mode, settled, start):
    """Time to 90 % of the settled amplitude from start, and the overshoot."""
    loss = model.loss(mode)
    rate = -loss(start, model.regulator(start)) / (2 * LM)
    if rate <= 0:
        raise measure.MeasureError(f"SCREEN {mode}: the envelope does not grow from {start * 1e6:.1f} uV")
    stop = SETTLE_SPANS * math.log(settled / start) / rate
    times, amplitudes, _ = model.start_up(mode, start, stop)
    final = float(amplitudes[-1])
    if abs(final - settled) > 0.01 * settled:
        raise measure.MeasureError(f"SCREEN {mode}: the envelope ends at {final * 1e3:.1f} mV, "
                                   f"not at the settled {settled * 1e3:.1f} mV")
    return rise_time(times, amplitudes, 0.9 * settled), overshoot_pct(amplitudes, final), (times, amplitudes)


def next_amplitude(points):
    """Amplitude of the next search run: osc's secant step, or a halving or a step up by half.

    Class-C operation bends the growth rate so much that the secant can point below zero
    amplitude while the zero lies well above it, so such a step is replaced by half the
    lowest amplitude (all runs decaying) or one and a half times the highest (all growing).
    """
    try:
        return osc.next_amplitude(points)
    except osc.SimulationError:
        rates = [rate for _, rate in points]
        if all(rate <= 0 for rate in rates):
            target = min(points)[0] / 2
        elif all(rate > 0 for rate in rates):
            target = max(points)[0] * 1.5
        else:
            raise
    low, high = osc.SEARCH_LIMIT_MV
    if not low <= target <= high:
        raise measure.MeasureError(f"no zero of the growth rate between {low:.0f} and {high:.0f} mV; points: "
                                   f"{osc.described(sorted(points))}")
    return target


def transistor_amplitude(model_mv):
    """Zero of the whole circuit's growth rate near the model's amplitude, by secant.

    Two runs bracket the model's amplitude, and a third goes a little past the secant's zero if
    they do not. Only a model far off needs more, which step out as in the osc search.
    """
    starts = [model_mv * factor for factor in BRACKET]
    points = [osc.growth_point(f"growth{index}", start, RM) for index, start in enumerate(starts)]
    while True:
        try:
            return measure.zero_of_rate([p[0] for p in points], [p[1] for p in points]), points
        except measure.MeasureError:
            if len(points) >= TRANSISTOR_RUNS:
                raise measure.MeasureError(f"no zero of the growth rate in {len(points)} runs: {osc.described(sorted(points))}")
        ratio = float(np.mean([p[0] / s for p, s in zip(points, starts)]))
        starts.append(next_amplitude(points) / ratio)
        points.append(osc.growth_point(f"growth{len(points)}", starts[-1], RM))


def write_csv(folder, offsets, noise, normal, screen, curve):
    lines = ["offset_hz,dbc_hz"] + [f"{offset:.6g},{value:.3f}" for offset, value in zip(offsets, noise)]
    (folder / "phase_noise.csv").write_text("\n".join(lines) + "\n")
    times = np.linspace(0.0, max(normal[0][-1], screen[0][-1]), 1001)
    normal_mv = 1e3 * np.interp(times, *normal)
    screen_mv = 1e3 * np.interp(times, *screen)
    lines = ["time_us,normal_mv,screen_mv"] + [f"{t * 1e6:.3f},{a:.5g},{b:.5g}" for t, a, b in zip(times, normal_mv, screen_mv)]
    (folder / "startup_model.csv").write_text("\n".join(lines) + "\n")
    lines = ["rm_ohm,amp_mv"] + [f"{rm:g},{amplitude * 1e3:.2f}" for rm, amplitude in curve]
    (folder / "amplitude_rm.csv").write_text("\n".join(lines) + "\n")


def main():
    problem = spice.missing_environment("model")
    if problem:
        print(problem, file=sys.stderr)
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"])
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    cpu = spice.child_cpu_seconds()
    try:
        model = Model(*build_tables(folder))

        # solve the settled amplitude and drive
        amplitude = model.settled("normal")
        screen_amplitude = model.settled("screen")
        motional = model.motional_current("normal", amplitude)
        power = drive_level(RM, motional)
        print(f"model: settles at {amplitude * 1e3:.1f} mV, {screen_amplitude * 1e3:.1f} mV with SCREEN high", flush=True)

        # settle crystals from strong to weak
        curve = {int(rm): model.settled("normal", float(rm)) for rm in CURVE_RM_OHM}
        printed = {rm: curve[rm] for rm in PRINTED_RM_OHM}
        print("model: settles at " + ", ".join(f"{value * 1e3:.1f} mV with Rm {rm} ohm" for rm, value in printed.items()),
              flush=True)

        # estimate phase noise from .noise
        icore = model.regulator(amplitude)
        white, flicker, resistors, skipped = runs.noise_run(folder, icore)
        if skipped:
            print(f"model: left out of the noise sums, printed as nan: {', '.join(skipped)}", flush=True)
        if resistors <= 0:
            raise measure.MeasureError("the res_high_po resistors made no noise in the .noise run")
        factor = noise_factor(white, RM)
        corner = flicker_corner(runs.F0, flicker, white, RM)
        ql = model.loaded_q()
        noise = [leeson(offset, runs.F0, ql, power, factor, corner) for offset in OFFSETS_HZ]
        resistor_share = 100 * resistors / (white + flicker)
        print(f"model: port noise {math.sqrt(white + flicker) * 1e9:.3f} nV/rtHz at f0, "
              f"res_high_po {resistor_share:.1f} % of its power", flush=True)

        # grow from the motional arm's thermal amplitude
        start = thermal_amplitude(temperature, model.passive["c1"], model.passive["c3"])
        t_normal, overshoot, normal = start_up(model, "normal", amplitude, start)
        t_screen, _, screen = start_up(model, "screen", screen_amplitude, start)

        # read pulling from Im Zc
        fl_ppm, load = model.load_ppm("normal", amplitude)

        write_csv(folder, OFFSETS_HZ, noise, normal, screen, curve.items())

        # find the whole circuit's zero near the model's
        transistors_mv, points = transistor_amplitude(amplitude * 1e3)
    except (spice.SimulationError, measure.MeasureError, probes.ProbeError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"model: whole circuit settles at {transistors_mv:.1f} mV ({len(points)} runs); "
          f"{spice.child_cpu_seconds() - cpu:.1f} CPU-s in ngspice, {own.ru_utime + own.ru_stime:.1f} in Python", flush=True)
    figures = {
        "amp_model_mv": amplitude * 1e3,
        "amp_osc_mv": transistors_mv,
        "amp_err_pct": 100 * abs(amplitude * 1e3 - transistors_mv) / transistors_mv,
        **{f"amp_rm{rm}_mv": value * 1e3 for rm, value in printed.items()},
        "drive_uw": power * 1e6,
        "amp_screen_mv": screen_amplitude * 1e3,
        "icore_settled_ua": icore * 1e6,
        "c1_pf": model.passive["c1"] * 1e12,
        "c2_pf": model.passive["c2"] * 1e12,
        "c3_pf": model.passive["c3"] * 1e12,
        "rf_kohm": model.passive["rf"] / 1e3,
        "gds_us": model.passive["gds"] * 1e6,
        "ql": ql,
        "ps_uw": power * 1e6,
        "F_db": 10 * math.log10(factor),
        "fc_khz": corner / 1e3,
        "res_noise_pct": resistor_share,
        "pn10k_dbc": leeson(1e4, runs.F0, ql, power, factor, corner),
        "pn1k_dbc": leeson(1e3, runs.F0, ql, power, factor, corner),
        "start_uv": start * 1e6,
        "t_start_us": t_normal * 1e6,
        "t_start_screen_ms": t_screen * 1e3,
        "overshoot_pct": overshoot,
        "cl_pf": load * 1e12,
        "fl_ppm": fl_ppm,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
