"""Datasheet table and plots"""

import argparse
import csv
import itertools
import json
import math
import re
import shlex
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

TYPICAL = "tt"
VALUE_HEADER = ["row", "where", "value", "unit", "netlist"]
BLOCK_WORDS = {"xosc_core": "core", "xosc_reg": "regulator", "xosc_cmp": "comparator", "xosc_top": "macro"}
BENCH_SOURCES = {"model": "model", "counter_tb": "RTL", "counter_flow": "routed"}
NOISE_OFFSETS_HZ = {"phase_noise": 10e3, "phase_noise_1k": 1e3}
REGULATION_FIGURES = {50.0: "amp_rm50_mv", 115.0: "amp_rm115_mv"}
OSC_RM_OHM = 100.0
CORNER_COLOURS = ["black", "tab:blue", "tab:red", "tab:green", "tab:orange", "tab:purple", "tab:brown"]
DPI = 100


class DatasheetError(Exception):
    """A missing or unreadable input of the datasheet."""


class MissingPlotInput(DatasheetError):
    """A plot whose input file is not in the run."""


@dataclass
class Row:
    config: str
    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    stretch: bool
    wheres: list | None
    source: str


@dataclass
class Config:
    name: str
    kind: str
    corners: list
    rows: list
    benches: dict
    drawn: set
    library: list


@dataclass
class Entry:
    row: Row
    limit: str
    typical: str
    worst: str
    where: str
    status: str


def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def number_or_none(spec, key, where):
    value = spec.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DatasheetError(f"{where}: {key} is not a number: {value!r}")
    return float(value)


STATISTIC_WHERE = re.compile(r", \S+ of \d+ samples$")


def where_key(where):
    """A where of values.csv as its corner and its sorted qualifiers, with numbers normalised."""
    tokens = where.split()
    if not tokens:
        return ("",)
    qualifiers = []
    for token in tokens[1:]:
        name, equals, value = token.partition("=")
        if equals:
            try:
                value = f"{float(value):g}"
            except ValueError:
                pass
        qualifiers.append(name + equals + value)
    return (tokens[0], *sorted(qualifiers))


def expected_wheres(spec, corner_names):
    corners = spec.get("corners", corner_names)
    samples = spec.get("samples", 0)
    if samples and "statistic" in spec:
        return [f"{corner}, {spec['statistic']} of {samples} samples" for corner in spec.get("corners", [TYPICAL])]
    if samples:
        return [f"{corner} sample {index}" for corner in spec.get("corners", [TYPICAL]) for index in range(1, samples + 1)]
    at = spec.get("at", {})
    names = list(at)
    wheres = []
    for corner in corners:
        for combination in itertools.product(*(at[name] for name in names)):
            wheres.append(" ".join([corner] + [f"{name}={value}" for name, value in zip(names, combination)]))
    return wheres


def block_list(cells):
    words = [BLOCK_WORDS[cell] for cell in BLOCK_WORDS if cell in cells]
    if len(words) < 3:
        return " and ".join(words)
    return ", ".join(words[:-1]) + " and " + words[-1]


def deck_cells(bench_folder, drawn):
    """Blocks that the instance lines of a deck bench's first run name.

    The top level counts only where it is drawn, since elsewhere it is the schematic that joins the blocks.
    """
    runs = sorted(path for path in bench_folder.glob("*/run.sp"))
    if not runs:
        raise DatasheetError(f"no run.sp under {bench_folder}, so the blocks of its rows are unknown")
    cells = set()
    for line in runs[0].read_text().splitlines():
        fields = line.split()
        if fields and fields[0][0] in "xX":
            cells.update(field for field in fields[1:] if field in BLOCK_WORDS)
    if "xosc_top" not in drawn:
        cells.discard("xosc_top")
    return cells


def source_of(config, bench_name, bench, spec_folder):
    if bench_name in BENCH_SOURCES:
        return BENCH_SOURCES[bench_name]
    if "command" in bench:
        cells = bench.get("cell", config.library)
        cells = {cells} if isinstance(cells, str) else set(cells)
    else:
        cells = deck_cells(spec_folder / bench_name, config.drawn)
    extracted = block_list(cells & config.drawn)
    schematic = block_list(cells - config.drawn)
    if not extracted:
        text = f"schematic {schematic}"
    elif config.kind == "analog":
        text = f"extracted {extracted} alone"
    else:
        text = f"extracted {extracted}"
    if extracted and schematic:
        text += f", schematic {schematic}"
    return text


def load_config(root, path):
    """Rows, corners, benches and drawn blocks of one configuration and its included limits."""
    own = load_toml(path)
    limits = load_toml(root / own["include"]) if "include" in own else {}
    name = path.stem
    kind = limits.get("kind", own.get("kind", ""))
    corners = limits.get("corner", []) + own.get("corner", [])
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]] in the configuration or its limits")
    library = own.get("library", {})
    cells = library.get("cells", [])
    if "layout" in library:
        drawn = set(cells)
    else:
        drawn = {cell["name"] for cell in own.get("cell", []) if "extracted" in cell or "layout" in cell}
    benches = {bench["name"]: bench for bench in own.get("bench", [])}
    config = Config(name, kind, corners, [], benches, drawn, cells)
    corner_names = [corner["name"] for corner in corners]
    for spec in limits.get("spec", []) + own.get("spec", []):
        label = f"{path.name}: row {spec.get('name', '?')}"
        if "name" not in spec or "figure" not in spec:
            raise DatasheetError(f"{label}: a row needs a name and a figure")
        bench_name = spec["figure"].split(".")[0]
        bench = benches.get(bench_name)
        if bench is None:
            raise DatasheetError(f"{label}: no [[bench]] named {bench_name}")
        wheres = None if "no_corners" in bench else expected_wheres(spec, corner_names)
        config.rows.append(Row(name, spec["name"], spec["figure"], number_or_none(spec, "min", label),
                               number_or_none(spec, "max", label), spec.get("unit", ""),
                               bool(spec.get("stretch", False)), wheres, ""))
    return config


def read_values(path):
    """values.csv as {row: [(where, value, unit, netlist), ...]} in file order."""
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    values = {}
    seen = set()
    with handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUE_HEADER:
            raise DatasheetError(f"{path}: header {header}, expected {','.join(VALUE_HEADER)}")
        for number, fields in enumerate(reader, 2):
            if not fields:
                continue
            if len(fields) != len(VALUE_HEADER):
                raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected {len(VALUE_HEADER)}")
            row, where, text, unit, netlist = fields
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path}:{number}: value {text!r} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{number}: value {text!r} is not finite")
            # A statistic gives both ends of its band under one where.
            if (row, where_key(where)) in seen and not STATISTIC_WHERE.search(where):
                raise DatasheetError(f"{path}:{number}: row {row} at {where} is given twice")
            seen.add((row, where_key(where)))
            values.setdefault(row, []).append((where, value, unit, netlist))
    return values


def read_pending(path):
    """Pending rows as {(config, row): reason} and other items as {name: reason} from the pending list."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    rows, items = {}, {}
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, *rest = line.split(None, 1)
        reason = rest[0] if rest else ""
        if not reason.strip():
            raise DatasheetError(f"{path}:{number}: an item without a reason: {line.strip()!r}")
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec":
            rows[(parts[0], parts[2])] = reason.strip()
        else:
            items[key] = reason.strip()
    return rows, items


def margin(value, minimum, maximum):
    """Distance of value inside its limits, negative outside."""
    distances = []
    if minimum is not None:
        distances.append(value - minimum)
    if maximum is not None:
        distances.append(maximum - value)
    return min(distances) if distances else math.inf


def worst(points, minimum, maximum):
    """The (where, value) nearest its limit, the first of equals."""
    if not points:
        raise DatasheetError("no values to judge")
    return min(points, key=lambda point: margin(point[1], minimum, maximum))


def number_text(value):
    if value == 0:
        return "0"
    if abs(value) >= 1000:
        return f"{value:,.0f}"
    return f"{value:.4g}"


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.minimum is not None and row.maximum is not None:
        return f"{number_text(row.minimum)} to {number_text(row.maximum)}{unit}"
    if row.minimum is not None:
        return f"at least {number_text(row.minimum)}{unit}"
    if row.maximum is not None:
        return f"at most {number_text(row.maximum)}{unit}"
    return "none"


def judge(row, points, pending_reason):
    """The table entry of one row from its values, in the order of its expected wheres."""
    unit = f" {row.unit}" if row.unit else ""
    pairs = [(where, value) for where, value, _, _ in points]
    worst_where, worst_value = worst(pairs, row.minimum, row.maximum)
    if row.wheres is None:
        typical = pairs
    else:
        typical = [(where, value) for where, value in pairs
                   if where.split()[0] == TYPICAL and "sample" not in where.split()]
    typical_text = ""
    if typical:
        typical_text = number_text(worst(typical, row.minimum, row.maximum)[1]) + unit
    met = all(margin(value, row.minimum, row.maximum) >= 0 for _, value in pairs)
    status = "met" if met else "unmet"
    if row.stretch:
        status += " (stretch)"
    if pending_reason is not None:
        status += ", listed as pending"
    return Entry(row, limit_text(row), typical_text, number_text(worst_value) + unit, worst_where, status)


def check_points(row, points, path):
    for where, _, unit, _ in points:
        if unit != row.unit:
            raise DatasheetError(f"{path}: row {row.name} at {where} is in {unit!r}, its limit in {row.unit!r}")
    if row.wheres is None:
        # signoff runs a command bench with no_corners at every corner of an analog configuration,
        # so equal values at each corner count as one.
        if len({point[1] for point in points}) != 1:
            raise DatasheetError(f"{path}: row {row.name} has no corners but {len(points)} different values")
        return points[:1]
    given = {}
    for point in points:
        given.setdefault(where_key(point[0]), []).append(point)
    expected = [where_key(where) for where in row.wheres]
    missing = [where for where, key in zip(row.wheres, expected) if key not in given]
    if missing:
        raise DatasheetError(f"{path}: row {row.name} has no value at {', '.join(missing)}")
    extra = [group[0][0] for key, group in given.items() if key not in expected]
    if extra:
        raise DatasheetError(f"{path}: row {row.name} has values at {', '.join(extra)}, where it is not judged")
    return [point for key in expected for point in given[key]]


def config_paths(root):
    paths = sorted(path for path in (root / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml"))
    if not paths:
        raise DatasheetError(f"no configuration in {root / 'signoff'}")
    return paths


def area_entries(config, folder):
    """Area rows of a drawn block's configuration, from its report."""
    report_path = folder / "report.json"
    try:
        report = json.loads(report_path.read_text())
    except OSError as error:
        raise DatasheetError(f"cannot read {report_path}: {error}") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{report_path}: {error}") from None
    entries = []
    for cell in sorted(config.drawn):
        figure = f"{cell}.area_um2"
        value = report.get("figures", {}).get(figure)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DatasheetError(f"{report_path}: no figure {figure}")
        row = Row(config.name, figure, figure, None, None, "um2", False, None, "layout")
        entries.append(Entry(row, "none", f"{number_text(value)} um2", "", "", "recorded"))
    return entries


def build_entries(root, run_folder, log=print):
    """Every row of every configuration, judged from its run folder.

    Returns the entries and the configurations by name.
    """
    pending, pending_items = read_pending(root / "signoff" / "pending")
    configs = {}
    entries = []
    main_name = run_folder.name
    paths = config_paths(root)
    if main_name not in [path.stem for path in paths]:
        raise DatasheetError(f"no signoff/{main_name}.toml for the run folder {run_folder}")
    paths.sort(key=lambda path: path.stem != main_name)
    for path in paths:
        folder = run_folder.parent / path.stem
        log(f"datasheet: reading {path.relative_to(root)} and {folder}", flush=True)
        config = load_config(root, path)
        configs[config.name] = config

        # Read the values and reject rows that the configuration does not have
        values_path = folder / "spec" / "values.csv"
        values = read_values(values_path)
        known = {row.name for row in config.rows}
        unknown = sorted(set(values) - known)
        if unknown:
            raise DatasheetError(f"{values_path}: rows {', '.join(unknown)} are not in {path.name}")

        # Judge each row, or print it as pending
        for row in config.rows:
            bench_name = row.figure.split(".")[0]
            reason = pending.get((config.name, row.name))
            points = values.get(row.name, [])
            # A stretch row need not be listed, so a row of a pending bench counts as pending too.
            if not points and reason is None:
                reason = pending_items.get(bench_name)
            if not points:
                if reason is None:
                    raise DatasheetError(f"{values_path}: row {row.name} has no value and is not listed as pending")
                row.source = BENCH_SOURCES.get(bench_name, "")
                entries.append(Entry(row, limit_text(row), "pending", "pending", "", f"pending: {reason}"))
                continue
            row.source = source_of(config, bench_name, config.benches[bench_name], folder / "spec")
            entries.append(judge(row, check_points(row, points, values_path), reason))
        if config.kind == "analog":
            entries.extend(area_entries(config, folder))
    return entries, configs


def rst_cell(text):
    return text.replace("\\", "\\\\").replace("*", "\\*").replace("|", "\\|") or " "


def table_text(entries, command, label):
    header = ["Row", "Limit", "Typical", "Worst", "Where", "Source", "Status", "Run"]
    lines = [
        f".. Generated by {command}, do not edit.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 14 12 10 10 12 18 14 10",
        "",
    ]
    rows = [header]
    for entry in entries:
        name = entry.row.name if entry.row.config == entries[0].row.config else f"{entry.row.name} ({entry.row.config})"
        rows.append([name, entry.limit, entry.typical, entry.worst, entry.where, entry.row.source, entry.status, label])
    for cells in rows:
        lines.append(f"   * - {rst_cell(cells[0])}")
        lines.extend(f"     - {rst_cell(cell)}" for cell in cells[1:])
    return "\n".join(lines) + "\n"


def read_printed(path, names):
    """Figures printed as "name = number" in a bench log."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MissingPlotInput(f"cannot read {path}: {error}") from None
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.strip() in names:
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                raise DatasheetError(f"{path}: {name.strip()} is not a number: {value.strip()!r}") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    return figures


def read_columns(path, header):
    """A csv with exactly the given header, as one list of floats a column."""
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise MissingPlotInput(f"cannot read {path}: {error}") from None
    with handle:
        reader = csv.reader(handle)
        if next(reader, None) != header:
            raise DatasheetError(f"{path}: header is not {','.join(header)}")
        columns = [[] for _ in header]
        for number, fields in enumerate(reader, 2):
            if not fields:
                continue
            if len(fields) != len(header):
                raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
            try:
                numbers = [float(field) for field in fields]
            except ValueError:
                raise DatasheetError(f"{path}:{number}: not a number row: {','.join(fields)}") from None
            if not all(math.isfinite(value) for value in numbers):
                raise DatasheetError(f"{path}:{number}: a value is not finite")
            for column, value in zip(columns, numbers):
                column.append(value)
    if len(columns[0]) < 2:
        raise DatasheetError(f"{path}: fewer than two rows")
    return columns


def wrdata(path, columns):
    from xosc import measure

    if not Path(path).exists():
        raise MissingPlotInput(f"{path} is not in the run")
    try:
        return measure.read_wrdata(path, columns)
    except measure.MeasureError as error:
        raise DatasheetError(str(error)) from None


def figure(pyplot, width=6.0, height=3.6):
    return pyplot.subplots(figsize=(width, height), dpi=DPI)


def save(pyplot, fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    pyplot.close(fig)


def row_named(config, name):
    for row in config.rows:
        if row.name == name:
            return row
    raise DatasheetError(f"signoff/{config.name}.toml has no row {name}")


def plot_impedance(pyplot, config, spec_folder, path):
    from xosc import measure, spice

    fig, axes = figure(pyplot)
    for colour, corner in zip(CORNER_COLOURS, config.corners):
        folder = spec_folder / "zcore" / corner["name"]
        normal = wrdata(folder / "zcore_normal.txt", 3)
        screen = wrdata(folder / "zcore_screen.txt", 3)
        axes.plot(normal[:, 0] / 1e6, normal[:, 1], color=colour, label=corner["name"])
        axes.plot(screen[:, 0] / 1e6, screen[:, 1], color=colour, linestyle="--", linewidth=0.8)
    limit = row_named(config, "rneg").minimum
    axes.axhline(-limit, color="grey", linestyle=":", label=f"rneg limit (-{limit:g} ohm)")
    axes.axvline(measure.crystal_fs(spice.LM, spice.CM) / 1e6, color="grey", linewidth=0.6)
    axes.set_xlabel("frequency (MHz), fs marked")
    axes.set_ylabel("Re Z (ohm)")
    axes.set_title("Core impedance at start-up bias, SCREEN low (solid) and high (dashed)", fontsize=9)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    save(pyplot, fig, path)


def plot_settled(pyplot, config, spec_folder, path):
    fig, (amplitude_axes, current_axes) = pyplot.subplots(1, 2, figsize=(6.4, 3.2), dpi=DPI)
    for colour, corner in zip(CORNER_COLOURS, config.corners):
        figures = read_printed(spec_folder / "osc" / corner["name"] / "command.log", ["amp_mv", "idd_ua"])
        for axes, name in ((amplitude_axes, "amp_mv"), (current_axes, "idd_ua")):
            axes.plot(corner["temp"], figures[name], "o", color=colour, label=corner["name"])
    amplitude = row_named(config, "amplitude")
    for limit in (amplitude.minimum, amplitude.maximum):
        amplitude_axes.axhline(limit, color="grey", linestyle=":")
    current_axes.axhline(row_named(config, "idd").maximum, color="grey", linestyle=":", label="idd limit at tt")
    amplitude_axes.set_ylabel("settled XI amplitude (mV peak)")
    current_axes.set_ylabel("supply current (uA),\n10-14 us into osc's run", fontsize=9)
    for axes in (amplitude_axes, current_axes):
        axes.set_xlabel("temperature (C)")
        axes.grid(alpha=0.3)
    current_axes.legend(fontsize=7)
    save(pyplot, fig, path)


def plot_startup(pyplot, config, spec_folder, path, skip_missing, log):
    from xosc import measure

    run = spec_folder / "envelope" / TYPICAL
    data = wrdata(run / "envelope.txt", 2)
    try:
        times, peaks = measure.envelope(data[:, 0], data[:, 1])
    except measure.MeasureError as error:
        raise DatasheetError(f"{run / 'envelope.txt'}: {error}") from None
    settled = read_printed(run / "post.log", ["settled_mv"])["settled_mv"]
    model_path = spec_folder / "model" / TYPICAL / "startup_model.csv"
    try:
        model = read_columns(model_path, ["time_us", "normal_mv", "screen_mv"])
    except MissingPlotInput:
        if not skip_missing:
            raise
        log(f"datasheet: {model_path} is missing, the start-up plot shows the transistors only", flush=True)
        model = None
    fig, axes_list = pyplot.subplots(1, 2 if model else 1, figsize=(6.4 if model else 4.8, 3.2), dpi=DPI,
                                     squeeze=False)
    axes = axes_list[0][0]
    axes.plot(times * 1e6, peaks * 1e3, color="black", label="transistors")
    axes.axhline(settled, color="grey", linestyle=":", label="fitted final value")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("XI amplitude (mV peak)")
    axes.set_title(f"Transistor envelope, {TYPICAL}", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    if model:
        axes = axes_list[0][1]
        axes.plot([time / 1e3 for time in model[0]], model[1], color="black", label="SCREEN low")
        axes.plot([time / 1e3 for time in model[0]], model[2], color="tab:red", linestyle="--", label="SCREEN high")
        axes.set_xlabel("time (ms)")
        axes.set_title(f"Model start-up, {TYPICAL}", fontsize=9)
        axes.legend(fontsize=7)
        axes.grid(alpha=0.3)
    save(pyplot, fig, path)


def regulation_data(config, spec_folder):
    """Each corner's model curve of settled amplitude against Rm, and its transistor points as
    (Rm, mV): the regulation bench's crystals and the osc bench's."""
    data = []
    for corner in config.corners:
        name = corner["name"]
        curve_path = spec_folder / "model" / name / "amplitude_rm.csv"
        rm, amplitude = read_columns(curve_path, ["rm_ohm", "amp_mv"])
        figures = read_printed(spec_folder / "regulation" / name / "command.log", list(REGULATION_FIGURES.values()))
        points = [(ohm, figures[figure]) for ohm, figure in REGULATION_FIGURES.items()]
        points.append((OSC_RM_OHM, read_printed(spec_folder / "osc" / name / "command.log", ["amp_mv"])["amp_mv"]))
        outside = [ohm for ohm, _ in points if not min(rm) <= ohm <= max(rm)]
        if outside:
            raise DatasheetError(f"{curve_path}: the curve from {min(rm):g} to {max(rm):g} ohm does not reach "
                                 f"the transistor points at {', '.join(f'{ohm:g}' for ohm in outside)} ohm")
        data.append((name, rm, amplitude, sorted(points)))
    return data


def plot_regulation(pyplot, config, spec_folder, path):
    fig, axes = figure(pyplot)
    for colour, (name, rm, amplitude, points) in zip(CORNER_COLOURS, regulation_data(config, spec_folder)):
        axes.plot(rm, amplitude, color=colour, label=name)
        axes.plot([ohm for ohm, _ in points], [mv for _, mv in points], "o", color=colour)
    row = row_named(config, "amplitude")
    for limit in (row.minimum, row.maximum):
        axes.axhline(limit, color="grey", linestyle=":")
    axes.set_xlabel("crystal Rm (ohm)")
    axes.set_ylabel("settled XI amplitude (mV peak)")
    axes.set_title("Settled amplitude against Rm, model (lines) and transistors (points)", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    save(pyplot, fig, path)


def plot_phase_noise(pyplot, config, spec_folder, path):
    fig, axes = figure(pyplot)
    for colour, corner in zip(CORNER_COLOURS, config.corners):
        offsets, levels = read_columns(spec_folder / "model" / corner["name"] / "phase_noise.csv",
                                       ["offset_hz", "dbc_hz"])
        axes.semilogx(offsets, levels, color=colour, label=corner["name"])
    for name, offset in NOISE_OFFSETS_HZ.items():
        row = row_named(config, name)
        text = f"{name} limit" + (" (stretch)" if row.stretch else "")
        axes.plot(offset, row.maximum, "v", color="grey", markerfacecolor="none" if row.stretch else "grey", label=text)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title("Phase noise, model (Leeson, F and flicker corner from .noise)", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, which="both")
    save(pyplot, fig, path)


def placeholder(pyplot, path, text):
    fig, axes = figure(pyplot, 4.8, 1.2)
    axes.axis("off")
    axes.text(0.5, 0.5, text, ha="center", va="center", fontsize=9, wrap=True)
    save(pyplot, fig, path)


def draw_plots(config, run_folder, out_folder, label, skip_missing, log=print):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    spec_folder = run_folder / "spec"
    plots = [
        ("datasheet_impedance.png", "Re Z", lambda path: plot_impedance(pyplot, config, spec_folder, path)),
        ("datasheet_settled.png", "settled amplitude and current",
         lambda path: plot_settled(pyplot, config, spec_folder, path)),
        ("datasheet_regulation.png", "amplitude against Rm",
         lambda path: plot_regulation(pyplot, config, spec_folder, path)),
        ("datasheet_startup.png", "start-up envelope",
         lambda path: plot_startup(pyplot, config, spec_folder, path, skip_missing, log)),
        ("datasheet_phase_noise.png", "phase noise", lambda path: plot_phase_noise(pyplot, config, spec_folder, path)),
    ]
    for name, title, draw in plots:
        path = out_folder / name
        log(f"datasheet: drawing {title} into {path}", flush=True)
        try:
            draw(path)
        except MissingPlotInput as error:
            if not skip_missing:
                raise
            log(f"datasheet: skipped {title}: {error}", flush=True)
            placeholder(pyplot, path, f"No {title} plot: its input is not in the {label}.")
            continue
        log(f"datasheet: {path} is {path.stat().st_size / 1e3:.1f} kB", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m xosc.datasheet",
                                     description="Write the datasheet's row table and plots from a sign-off run.")
    parser.add_argument("run_folder", type=Path, help="run folder of signoff/xosc.toml, e.g. build/signoff/xosc; "
                        "the analog configurations' folders are found beside it by name")
    parser.add_argument("--label", required=True, help="name of the run, printed in every row (e.g. CI run of commit "
                        "830b739)")
    parser.add_argument("--root", type=Path, default=Path("."), help="project root (default: the current folder)")
    parser.add_argument("--out", type=Path, default=None, help="folder for the table and plots (default: ROOT/doc)")
    parser.add_argument("--skip-missing-plots", action="store_true",
                        help="for development only: draw a placeholder in place of a plot whose input is missing "
                        "instead of failing")
    options = parser.parse_args(argv)
    out_folder = options.out or options.root / "doc"
    command = " ".join(["python3 -m xosc.datasheet", shlex.quote(str(options.run_folder)),
                        "--label", shlex.quote(options.label)])
    try:
        if not options.run_folder.is_dir():
            raise DatasheetError(f"{options.run_folder} is not a folder")

        # Judge every row and write the table
        entries, configs = build_entries(options.root, options.run_folder)
        table_path = out_folder / "datasheet_table.rst"
        table_path.write_text(table_text(entries, f"``{command}``", options.label))
        print(f"datasheet: wrote {len(entries)} rows to {table_path}", flush=True)

        # Draw the curves of the main configuration
        draw_plots(configs[options.run_folder.name], options.run_folder, out_folder, options.label,
                   options.skip_missing_plots)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    pending = sum(1 for entry in entries if entry.status.startswith("pending"))
    print(f"datasheet: done, {pending} rows pending", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
