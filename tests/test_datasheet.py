"""Datasheet reader and plots"""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from xosc import datasheet

CASES = Path(__file__).resolve().parent / "cases"
CORNERS = ["tt", "ss_hot", "ff_cold"]


def quiet(*args, **kwargs):
    pass


def make_run(tmp_path, values_case):
    """A project copy and a run folder of the small configuration, with the given values.csv."""
    root = tmp_path / "project"
    shutil.copytree(CASES / "datasheet_project", root)
    run = tmp_path / "run" / "demo"
    block = tmp_path / "run" / "demo_block"
    for folder, values in ((run, values_case), (block, "datasheet_block_values.csv")):
        (folder / "spec").mkdir(parents=True)
        shutil.copy(CASES / values, folder / "spec" / "values.csv")
    shutil.copy(CASES / "datasheet_block_report.json", block / "report.json")
    for deck in (run / "spec" / "zcore" / "tt", run / "spec" / "reg_start" / "tt_tramp_1u", block / "spec" / "zcore" / "tt"):
        deck.mkdir(parents=True)
        shutil.copy(CASES / "datasheet_run.sp", deck / "run.sp")
    return root, run


def entries_by_name(tmp_path, values_case):
    root, run = make_run(tmp_path, values_case)
    entries, _ = datasheet.build_entries(root, run, log=quiet)
    return {f"{entry.row.config}:{entry.row.name}": entry for entry in entries}


def write_plot_inputs(run, garble_noise=False):
    """Small known inputs of every plot at the three corners."""
    spec = run / "spec"
    for index, corner in enumerate(CORNERS):
        zcore = spec / "zcore" / corner
        zcore.mkdir(parents=True, exist_ok=True)
        for name, level in (("zcore_normal.txt", -400.0 - 20 * index), ("zcore_screen.txt", -150.0 - 5 * index)):
            rows = [f"{15.85e6 + step * 13e3:.6e} {level + 0.1 * step:.6e} {-700.0:.6e}" for step in range(11)]
            (zcore / name).write_text("\n".join(rows) + "\n")
        osc = spec / "osc" / corner
        osc.mkdir(parents=True)
        (osc / "command.log").write_text(f"osc: settled\namp_mv = {300 + 5 * index}\nidd_ua = {330 + 10 * index}\n")
        model = spec / "model" / corner
        model.mkdir(parents=True)
        rows = [f"{offset:g},{-100 - 10 * math.log10(offset)}" for offset in (100, 1e3, 1e4, 1e5)]
        if garble_noise:
            rows[1] = "1000,-1x0"
        (model / "phase_noise.csv").write_text("offset_hz,dbc_hz\n" + "\n".join(rows) + "\n")
        shutil.copy(CASES / "datasheet_amplitude_rm.csv", model / "amplitude_rm.csv")
        regulation = spec / "regulation" / corner
        regulation.mkdir(parents=True)
        shutil.copy(CASES / "datasheet_regulation.log", regulation / "command.log")
    (spec / "model" / "tt" / "startup_model.csv").write_text("time_us,normal_mv,screen_mv\n0,1,1\n500,300,20\n1000,305,150\n")
    envelope = spec / "envelope" / "tt"
    envelope.mkdir(parents=True)
    t = np.arange(0, 3e-6, 1e-9)
    v = 0.8 + (0.2 + 0.02 * t / 3e-6) * np.sin(1e8 * t)
    np.savetxt(envelope / "envelope.txt", np.column_stack((t, v)), fmt="%.10e")
    (envelope / "post.log").write_text("envelope: reading the XI record\nsettled_mv = 306.30\n")


@pytest.mark.parametrize("values_case, low_corner, high_corner, low_sample", [
    ("datasheet_values_a.csv", "ss_hot", "ff_cold", "tt sample 2"),
    ("datasheet_values_b.csv", "ff_cold", "ss_hot", "tt sample 1"),
])
def test_worst_corner_of_min_max_and_window_rows(tmp_path, values_case, low_corner, high_corner, low_sample):
    entries = entries_by_name(tmp_path, values_case)
    print(f"datasheet test: worst corners of {values_case}")
    rneg = entries["demo:rneg"]
    assert (rneg.where, rneg.worst, rneg.typical) == (low_corner, "340 ohm", "390 ohm")
    start = entries["demo:reg_start"]
    assert (start.where, start.worst, start.typical) == (f"{low_corner} tramp=1u", "25 us", "15 us")
    amplitude = entries["demo:amplitude"]
    assert (amplitude.where, amplitude.worst) == (high_corner, "445 mV")
    mismatch = entries["demo:amplitude_mismatch"]
    assert (mismatch.where, mismatch.worst, mismatch.typical) == (low_sample, "297 mV", "")


def test_worst_picks_smallest_margin_in_both_orders():
    points = [("cold", 41.0), ("hot", 48.0)]
    assert datasheet.worst(points, 40, None) == ("cold", 41.0)
    assert datasheet.worst(points[::-1], 40, None) == ("cold", 41.0)
    assert datasheet.worst(points, None, 50) == ("hot", 48.0)
    assert datasheet.worst(points[::-1], None, 50) == ("hot", 48.0)
    assert datasheet.worst([("a", 260.0), ("b", 445.0)], 250, 450) == ("b", 445.0)
    assert datasheet.worst([("a", 445.0), ("b", 240.0)], 250, 450) == ("b", 240.0)


def test_status_and_limit_text():
    row = datasheet.Row("demo", "idd", "osc.idd_ua", None, 400.0, "uA", False, ["tt", "ss"], "")
    assert datasheet.judge(row, [("tt", 330.0, "uA", ""), ("ss", 410.0, "uA", "")], None).status == "unmet"
    assert datasheet.judge(row, [("tt", 330.0, "uA", ""), ("ss", 390.0, "uA", "")], "later").status == \
        "met, listed as pending"
    assert datasheet.limit_text(row) == "at most 400 uA"
    window = datasheet.Row("demo", "duty", "osc.duty_pct", 45.0, 55.0, "%", True, ["tt"], "")
    assert datasheet.limit_text(window) == "45 to 55 %"
    assert datasheet.judge(window, [("tt", 50.0, "%", "")], None).status == "met (stretch)"


def test_sources_pending_rows_and_area(tmp_path):
    entries = entries_by_name(tmp_path, "datasheet_values_a.csv")
    print("datasheet test: sources and pending rows")
    assert entries["demo:rneg"].row.source == "extracted core, schematic regulator and comparator"
    assert entries["demo:amplitude"].row.source == "extracted core, schematic comparator"
    assert entries["demo_block:rneg"].row.source == "extracted core alone, schematic regulator and comparator"
    assert entries["demo_block:rneg"].worst == "338 ohm"
    assert entries["demo:phase_noise"].status == "pending: the model is not built yet"
    assert entries["demo:phase_noise_1k"].status == "pending: the model bench is not built yet"
    assert entries["demo:counter_bench"].row.source == "RTL"
    assert entries["demo_block:xosc_core.area_um2"].typical == "52,695 um2"


def test_missing_corner_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="reg_start has no value at ff_cold tramp=100u"):
        entries_by_name(tmp_path, "datasheet_values_missing.csv")


def test_missing_row_that_is_not_pending_fails(tmp_path):
    root, run = make_run(tmp_path, "datasheet_values_a.csv")
    values = run / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True) if not line.startswith("idd,")))
    with pytest.raises(datasheet.DatasheetError, match="row idd has no value and is not listed as pending"):
        datasheet.build_entries(root, run, log=quiet)


def test_garbled_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="is not a number"):
        entries_by_name(tmp_path, "datasheet_values_garbled.csv")
    root, run = make_run(tmp_path / "short", "datasheet_values_a.csv")
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text() + "rneg,tt\n")
    with pytest.raises(datasheet.DatasheetError, match="2 fields"):
        datasheet.build_entries(root, run, log=quiet)


def test_wrong_header_or_unit_fails(tmp_path):
    root, run = make_run(tmp_path, "datasheet_values_a.csv")
    values = run / "spec" / "values.csv"
    text = values.read_text()
    values.write_text(text.replace("row,where,value,unit,netlist", "row,where,value,netlist"))
    with pytest.raises(datasheet.DatasheetError, match="header"):
        datasheet.build_entries(root, run, log=quiet)
    values.write_text(text.replace("idd,tt,330,uA", "idd,tt,0.33,mA"))
    with pytest.raises(datasheet.DatasheetError, match="in 'mA'"):
        datasheet.build_entries(root, run, log=quiet)


def test_missing_plot_input_fails_unless_skipped(tmp_path, capsys):
    root, run = make_run(tmp_path, "datasheet_values_a.csv")
    out = tmp_path / "doc"
    out.mkdir()
    arguments = [str(run), "--label", "test run", "--root", str(root), "--out", str(out)]
    assert datasheet.main(arguments) == 1
    assert "zcore_normal.txt" in capsys.readouterr().err
    assert datasheet.main(arguments + ["--skip-missing-plots"]) == 0
    table = (out / "datasheet_table.rst").read_text().splitlines()
    assert table[0].startswith(".. Generated by ``python3 -m xosc.datasheet")
    assert "--label 'test run'" in table[0]
    assert (out / "datasheet_phase_noise.png").exists()


def test_plots_from_known_inputs(tmp_path):
    root, run = make_run(tmp_path, "datasheet_values_a.csv")
    write_plot_inputs(run)
    out = tmp_path / "doc"
    out.mkdir()
    assert datasheet.main([str(run), "--label", "test run", "--root", str(root), "--out", str(out)]) == 0
    for name in ("impedance", "settled", "regulation", "startup", "phase_noise"):
        size = (out / f"datasheet_{name}.png").stat().st_size
        print(f"datasheet test: {name} plot is {size} bytes")
        assert 5e3 < size < 60e3


def test_garbled_plot_input_fails_even_when_skipping(tmp_path):
    root, run = make_run(tmp_path, "datasheet_values_a.csv")
    write_plot_inputs(run, garble_noise=True)
    out = tmp_path / "doc"
    out.mkdir()
    arguments = [str(run), "--label", "test run", "--root", str(root), "--out", str(out), "--skip-missing-plots"]
    assert datasheet.main(arguments) == 1


def test_regulation_curve_and_points_of_each_corner(tmp_path):
    root, run = make_run(tmp_path, "datasheet_values_a.csv")
    write_plot_inputs(run)
    log = run / "spec" / "regulation" / "ss_hot" / "command.log"
    log.write_text(log.read_text().replace("amp_rm50_mv = 321.4000", "amp_rm50_mv = 342.0")
                   .replace("amp_rm115_mv = 287.9000", "amp_rm115_mv = 266.5"))
    config = datasheet.load_config(root, root / "signoff" / "demo.toml")
    data = {name: (rm, amplitude, points) for name, rm, amplitude, points in datasheet.regulation_data(config, run / "spec")}
    print("datasheet test: regulation points", {name: value[2] for name, value in data.items()})
    assert list(data) == CORNERS
    rm, amplitude, points = data["tt"]
    assert (rm[0], rm[-1], amplitude[0], amplitude[-1]) == (40, 130, 330.0, 289.5)
    assert points == [(50.0, 321.4), (100.0, 300.0), (115.0, 287.9)]
    assert data["ss_hot"][2] == [(50.0, 342.0), (100.0, 305.0), (115.0, 266.5)]
    assert data["ff_cold"][2][1] == (100.0, 310.0)


def test_regulation_plot_fails_on_a_missing_log_figure_or_column(tmp_path, capsys):
    root, run = make_run(tmp_path, "datasheet_values_a.csv")
    write_plot_inputs(run)
    out = tmp_path / "doc"
    out.mkdir()
    arguments = [str(run), "--label", "test run", "--root", str(root), "--out", str(out)]
    log = run / "spec" / "regulation" / "ff_cold" / "command.log"
    text = log.read_text()

    # a missing log, placeholder only when skipping
    log.unlink()
    assert datasheet.main(arguments) == 1
    assert "regulation/ff_cold/command.log" in capsys.readouterr().err
    assert datasheet.main(arguments + ["--skip-missing-plots"]) == 0

    # a missing figure or column fails even when skipping
    log.write_text(text.replace("amp_rm115_mv", "amp_rm120_mv"))
    assert datasheet.main(arguments + ["--skip-missing-plots"]) == 1
    assert "no amp_rm115_mv" in capsys.readouterr().err
    log.write_text(text)
    curve = run / "spec" / "model" / "tt" / "amplitude_rm.csv"
    curve.write_text(curve.read_text().replace("rm_ohm,amp_mv", "rm_ohm,amplitude"))
    assert datasheet.main(arguments + ["--skip-missing-plots"]) == 1
    assert "header is not rm_ohm,amp_mv" in capsys.readouterr().err


def test_regulation_curve_must_reach_the_transistor_points(tmp_path):
    root, run = make_run(tmp_path, "datasheet_values_a.csv")
    write_plot_inputs(run)
    curve = run / "spec" / "model" / "ss_hot" / "amplitude_rm.csv"
    curve.write_text("\n".join(curve.read_text().splitlines()[:9]) + "\n")
    config = datasheet.load_config(root, root / "signoff" / "demo.toml")
    with pytest.raises(datasheet.DatasheetError, match="does not reach the transistor points at 115 ohm"):
        datasheet.regulation_data(config, run / "spec")


def test_a_statistic_gives_both_ends_under_one_where(tmp_path):
    row = datasheet.Row("demo", "offset", "bench.offset_mv", -6.0, 6.0, "mV", False,
                        datasheet.expected_wheres({"samples": 30, "statistic": "3sigma"}, ["tt"]), "")
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "offset,\"tt, 3sigma of 30 samples\",-5.35,mV,layout\n"
                    "offset,\"tt, 3sigma of 30 samples\",4.90,mV,layout\n")
    points = datasheet.check_points(row, datasheet.read_values(path)["offset"], path)
    assert [point[1] for point in points] == [-5.35, 4.90]


def test_a_bench_without_corners_takes_equal_values_once(tmp_path):
    row = datasheet.Row("demo", "pin", "pins.xi_pf", None, 1.5, "pF", False, None, "")
    equal = [(corner, 0.66, "pF", "layout") for corner in ("tt", "ss", "ff")]
    assert datasheet.check_points(row, equal, tmp_path) == equal[:1]
    with pytest.raises(datasheet.DatasheetError, match="different values"):
        datasheet.check_points(row, equal[:2] + [("ff", 0.7, "pF", "layout")], tmp_path)
