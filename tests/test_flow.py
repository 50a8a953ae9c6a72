# Logic flow bench tests

from pathlib import Path

import pytest

from aucbidi import flow_bench
from aucbidi.flow_bench import FlowError

CASES = Path(__file__).resolve().parent / "cases/flow"
ROUTE = (CASES / "route.log").read_text()
REPORT = (CASES / "report.log").read_text()


def replaced(text, old, new):
    assert old in text
    return text.replace(old, new)


def test_known_figures():
    result = flow_bench.figures(ROUTE, REPORT)
    assert result["violations"] == 2
    assert result["setup_slack_slow_ns"] == pytest.approx(0.0215)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.0085)
    assert result["setup_slack_fast_ns"] == pytest.approx(0.23125)
    assert result["hold_slack_fast_ns"] == pytest.approx(-0.003)
    assert result["derate_pct"] == pytest.approx(5.0)
    assert result["period_clk_word_ns"] == pytest.approx(1.0)
    assert result["period_clk_ser_ns"] == pytest.approx(0.5)
    assert result["period_clk_rx_ns"] == pytest.approx(0.5)


def test_time_unit_from_report():
    report = replaced(REPORT, " time 1ps", " time 1ns")
    for old, new in (("1000.00 ", "1.0000 "), ("500.00 ", "0.5000 ")):
        report = report.replace(old, new)
    assert flow_bench.figures(ROUTE, report)["period_clk_word_ns"] == pytest.approx(1.0)


@pytest.mark.parametrize("first, second", [("-1.0e-11", "2.0e-11"), ("2.0e-11", "-1.0e-11")])
def test_worst_slack_of_repeated_lines(first, second):
    lines = [f"corner slow setup slack {first}", f"corner slow setup slack {second}"]
    assert flow_bench.worst_slacks_ns(lines)[("slow", "setup")] == pytest.approx(-0.01)


@pytest.mark.parametrize("late, early, expected", [(1.05, 0.97, 3.0), (1.02, 0.95, 2.0)])
def test_smaller_derate(late, early, expected):
    report = replaced(REPORT, "ratio 1.05", f"ratio {late}")
    report = replaced(report, "ratio 0.95", f"ratio {early}")
    assert flow_bench.figures(ROUTE, report)["derate_pct"] == pytest.approx(expected)


def test_last_route_iteration_counts():
    route = ROUTE + "[INFO DRT-0199]   Number of violations = 7.\n[INFO ANT-0002] Found 0 net violations.\n"
    assert flow_bench.figures(route, REPORT)["violations"] == 7


@pytest.mark.parametrize("route, report", [
    ("", REPORT),
    (replaced(ROUTE, "[INFO ANT-0002] Found 2 net violations.", ""), REPORT),
    (ROUTE, replaced(REPORT, "corner report end", "")),
    (ROUTE, replaced(REPORT, " time 1ps", "")),
    (ROUTE, replaced(REPORT, "clk_rx                  500.00        0.00    250.00\n", "")),
    (ROUTE, replaced(REPORT, "clk_word               1000.00", "clk_word               2000.00")),
    (ROUTE, replaced(REPORT, "clk_ser                 500.00", "clk_ser                 five")),
    (ROUTE, replaced(REPORT, "corner fast hold slack -3.0e-12\n", "")),
    (ROUTE, replaced(REPORT, "corner slow setup slack 2.15e-11", "corner slow setup slack INF")),
    (ROUTE, replaced(REPORT, "ratio 0.95", "ratio")),
    (ROUTE, "\n".join(line for line in REPORT.splitlines() if not line.startswith("derate hold"))),
], ids=["no_route_log", "no_antenna", "report_cut", "no_unit", "clock_missing", "clock_slow",
        "clock_garbled", "corner_missing", "slack_garbled", "derate_garbled", "derate_missing"])
def test_missing_or_garbled_fails(route, report):
    with pytest.raises(FlowError):
        flow_bench.figures(route, report)


def test_failed_flow_exits_nonzero(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    assert flow_bench.main(["--folder", str(tmp_path)]) == 1


def test_crashed_flow_exits_nonzero(tmp_path, monkeypatch, capsys):
    flow_home = tmp_path / "flow"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text("finish:\n\t@echo '2_1_floorplan  5  10 0123'\n\t@exit 3\n")
    monkeypatch.setenv("FLOW_HOME", str(flow_home))
    assert flow_bench.main(["--folder", str(tmp_path / "run")]) == 1
    output = capsys.readouterr().out
    assert "2_1_floorplan took 5 s" in output
    assert "exit code 2" in output


# Cells after synthesis

SYNTHESIS = (CASES / "synth_stat.txt").read_text()


def test_known_cell_count():
    assert flow_bench.synthesis_cells(SYNTHESIS) == 17205


@pytest.mark.parametrize("report", [
    "",
    replaced(SYNTHESIS, "    17205 2.18E+03 cells\n", ""),
    replaced(SYNTHESIS, "    17205 2.18E+03 cells", "    17x05 2.18E+03 cells"),
    SYNTHESIS + "\n=== registers ===\n     1734  216.119 cells\n",
], ids=["empty", "no_total", "total_garbled", "two_totals"])
def test_missing_or_garbled_cell_count_fails(report):
    with pytest.raises(FlowError):
        flow_bench.synthesis_cells(report)


def test_missing_synthesis_report_fails(tmp_path):
    with pytest.raises(FlowError):
        flow_bench.read_synthesis_report(tmp_path)


def test_flow_keeps_to_four_threads():
    print(f"the flow runs on {flow_bench.THREADS} threads")
    assert flow_bench.THREADS == 4


def test_no_threads_fails(tmp_path):
    assert flow_bench.main(["--folder", str(tmp_path), "--threads", "0"]) == 1


# Stage times

STAGE_LINE = "Elapsed time: 1:42.44[h:]min:sec. CPU time: user 95.32 sys 1.18 (94%). Peak memory: 252472KB.\n"


def test_known_stage_times():
    wall, cpu = flow_bench.stage_times("detailed_route ...\n" + STAGE_LINE + "Log  Elapsed/s\n")
    assert wall == pytest.approx(102.44)
    assert cpu == pytest.approx(96.5)


def test_stage_time_with_hours():
    line = "Elapsed time: 1:05:07.50[h:]min:sec. CPU time: user 600.00 sys 30.00 (16%). Peak memory: 1KB.\n"
    wall, cpu = flow_bench.stage_times(line)
    assert wall == pytest.approx(3907.5)
    assert cpu == pytest.approx(630.0)


@pytest.mark.parametrize("log", [
    "",
    replaced(STAGE_LINE, "user 95.32", "user"),
    replaced(STAGE_LINE, "1:42.44", "1m42"),
], ids=["empty", "no_user_time", "wall_garbled"])
def test_missing_or_garbled_stage_time_fails(log):
    with pytest.raises(FlowError):
        flow_bench.stage_times(log)


def test_stage_without_timing_fails(tmp_path):
    logs = tmp_path.joinpath("logs", *flow_bench.STAGE_FOLDERS)
    logs.mkdir(parents=True)
    (logs / "1_2_yosys.log").write_text(STAGE_LINE)
    (logs / "2_1_floorplan.log").write_text("stopped\n")
    with pytest.raises(FlowError, match="2_1_floorplan"):
        flow_bench.report_stage_times(tmp_path)


def test_cpu_minutes_add_user_and_system_time():
    from types import SimpleNamespace
    assert flow_bench.cpu_minutes(SimpleNamespace(ru_utime=90.0, ru_stime=30.0)) == pytest.approx(2.0)
    assert flow_bench.cpu_minutes(SimpleNamespace(ru_utime=30.0, ru_stime=90.0)) == pytest.approx(2.0)
