"""Screen counter bench and flow parsers"""

from pathlib import Path

import pytest

from xosc import counter_flow, counter_tb

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# Testbench figures

def test_bench_figures_are_read():
    assert counter_tb.read_figures(case("counter_tb.log")) == {"failures": 3, "reset_unknown": 0}


def test_bench_figures_in_either_order():
    figures = counter_tb.read_figures("reset_unknown = 7\nfailures = 0\n")
    assert figures == {"failures": 0, "reset_unknown": 7}


@pytest.mark.parametrize("text", [
    "failures = 0\n",
    "reset_unknown = 0\n",
    "failures = none\nreset_unknown = 0\n",
    "failures = -1\nreset_unknown = 0\n",
    "failures = 0\nfailures = 1\nreset_unknown = 0\n",
    "",
])
def test_missing_or_garbled_bench_figures_fail(text):
    with pytest.raises(counter_tb.BenchError):
        counter_tb.read_figures(text)


def test_bench_lines_pass_through(tmp_path, monkeypatch, capsys):
    source = tmp_path / "stub.sv"
    source.write_text('module stub; initial begin $display("failures = 2"); $display("reset_unknown = 5"); $finish; end endmodule\n')
    monkeypatch.setattr(counter_tb, "SOURCES", [source])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert counter_tb.main() == 0
    output = capsys.readouterr().out
    assert "failures = 2\n" in output
    assert "reset_unknown = 5\n" in output


def test_bench_that_does_not_compile_fails(tmp_path, monkeypatch):
    source = tmp_path / "broken.sv"
    source.write_text("module broken; initial begin $display(\"failures = 0\") end\n")
    monkeypatch.setattr(counter_tb, "SOURCES", [source])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert counter_tb.main() == 1


def test_bench_without_its_lines_fails(tmp_path, monkeypatch):
    source = tmp_path / "quiet.sv"
    source.write_text('module quiet; initial begin $display("failures = 0"); $finish; end endmodule\n')
    monkeypatch.setattr(counter_tb, "SOURCES", [source])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert counter_tb.main() == 1


# Routing and antenna violations

def test_drc_report_is_counted():
    assert counter_flow.drc_violations(case("counter_drc.rpt")) == 3


def test_empty_drc_report_is_clean():
    assert counter_flow.drc_violations("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(counter_flow.FlowError):
        counter_flow.drc_violations("violation type: Short\nsomething else\n")


def test_last_route_iteration_counts():
    assert counter_flow.route_violations(case("counter_route.log")) == 0
    log = "[INFO DRT-0199]   Number of violations = 0.\n[INFO DRT-0199]   Number of violations = 4.\n"
    assert counter_flow.route_violations(log) == 4


def test_antenna_result_is_read():
    assert counter_flow.antenna_violations(case("counter_route.log")) == 0
    log = "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0002] Found 6 net violations.\n"
    assert counter_flow.antenna_violations(log) == 6


@pytest.mark.parametrize("parser", [counter_flow.route_violations, counter_flow.antenna_violations])
def test_route_log_without_results_fails(parser):
    with pytest.raises(counter_flow.FlowError):
        parser("[INFO DRT-0180] Post processing.\n")


# Slack, cells and area

def test_worst_slacks_are_read():
    assert counter_flow.worst_slacks(case("counter_timing.log")) == (17.5438, 0.1)


def test_negative_slack_keeps_its_sign():
    setup, hold = counter_flow.worst_slacks("worst slack min -0.2500\nworst slack max 3.0000\n")
    assert setup == 3.0
    assert hold == -0.25


@pytest.mark.parametrize("text", [
    "worst slack max 1.0\n",
    "worst slack max 1.0\nworst slack min abc\n",
    "worst slack max 1.0\nworst slack min INF\n",
    "worst slack max 1.0\nworst slack min 0.2\nworst slack min 0.1\n",
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(counter_flow.FlowError):
        counter_flow.worst_slacks(text)


@pytest.mark.parametrize("line", [
    "[WARNING STA-0366] port 'strat' not found.",
    "Warning: There are 2 unconstrained endpoints.",
    "[ERROR ORD-0001] cannot read file.",
])
def test_timing_log_with_a_warning_fails(line):
    with pytest.raises(counter_flow.FlowError):
        counter_flow.corner_slacks(line + "\n" + case("counter_timing.log"))


def test_clean_timing_log_gives_its_slacks():
    assert counter_flow.corner_slacks(case("counter_timing.log")) == (17.5438, 0.1)


def test_cells_leave_out_fill_and_taps():
    assert counter_flow.cell_count(case("counter_report.log")) == 1592 - 961 - 143


def test_design_area_is_read():
    assert counter_flow.design_area(case("counter_report.log")) == 5798.0


@pytest.mark.parametrize("parser", [counter_flow.cell_count, counter_flow.design_area])
def test_report_without_figures_fails(parser):
    with pytest.raises(counter_flow.FlowError):
        parser("Report metrics stage 6, finish...\n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(counter_flow.FlowError):
        counter_flow.read_text(tmp_path / "5_route_drc.rpt")
