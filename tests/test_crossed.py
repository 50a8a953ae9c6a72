# Crossed-corner collector tests

import json
from pathlib import Path

import pytest

from aucbidi import crossed
from aucbidi.crossed import CrossedError, Crossing, Figure, Target

CASES = Path(__file__).parent / "cases" / "crossed"
HIGH_VDD = Crossing("ss_cold_high_vdd", "ss_cold", (("vdd", "0.735"),))
SLOW_RC = Crossing("ff_cold_slow_rc", "ff_cold", (("rscale", "1.15"), ("cscale", "1.10")))
CORNERS = {
    "ss_cold": {"process": "ss", "vdd": 0.665, "temp": -40, "params": {"rscale": 1.15, "cscale": 1.10}},
    "ff_cold": {"process": "ff", "vdd": 0.735, "temp": -40, "params": {"rscale": 0.85, "cscale": 0.90}},
}
FIGURES = (
    Figure("clock_buffer", "delay_ps", "delay (ps)", Target(high=20, text="20 or less")),
    Figure("clock_buffer", "duty_error_ps", "duty-cycle error (ps)", Target(high=0.1, text="0.1 or less")),
    Figure("tx_mux2", "errors", "8:1 tree errors", Target(high=0, text="0")),
    Figure("tx_mux2", "copy_delay_ps", "launch copy delay (ps)"),
)


def case(name):
    return (CASES / name).read_text()


def known_runs():
    print("building runs from the captured signoff sim outputs")
    missing_errors = "tx_mux2 ff_cold rscale=1.15 cscale=1.1: rail=0.735, copy_delay_ps=5.25\n"
    return {
        ("clock_buffer", HIGH_VDD.key): crossed.read_run("clock_buffer", HIGH_VDD.key, case("clock_buffer_ss_cold_high_vdd.out"), 0),
        ("clock_buffer", SLOW_RC.key): crossed.read_run("clock_buffer", SLOW_RC.key, case("clock_buffer_refused.out"), 2),
        ("tx_mux2", HIGH_VDD.key): crossed.read_run("tx_mux2", HIGH_VDD.key, case("tx_mux2_tt.out"), 0),
        ("tx_mux2", SLOW_RC.key): crossed.read_run("tx_mux2", SLOW_RC.key, missing_errors, 0),
    }


# Figure parser

def test_parser_reads_known_figures():
    figures = crossed.parse_figures(case("clock_buffer_ss_cold_high_vdd.out"), "clock_buffer")
    assert figures["delay_ps"] == [8.368]
    assert figures["duty_error_ps"] == [0.139]
    assert figures["t_in"] == [2.0005e-09]
    assert figures["supply_avg"] == [-0.00035084]
    figures = crossed.parse_figures(case("tx_mux2_tt.out"), "tx_mux2")
    assert figures["errors"] == [0.0]
    assert figures["copy_delay_ps"] == [7.4767]
    print("parsed", len(figures), "tx_mux2 figures")


def test_parser_keeps_repeated_figures():
    figures = crossed.parse_figures("slicer ss_cold vdd=0.735: clk_to_q_ps=40.5, clk_to_q_ps=44.25\n", "slicer")
    assert figures["clk_to_q_ps"] == [40.5, 44.25]
    figures = crossed.parse_figures("replica ss_cold vdd=0.735: m_pad=0.15271..0.15309, edge_time=-2.1e-11..7.3773e-09\n", "replica")
    assert figures["m_pad"] == [0.15271, 0.15309]
    assert figures["edge_time"] == [-2.1e-11, 7.3773e-09]


@pytest.mark.parametrize("text", [
    "",
    "Not a sign-off. Schematic of clock_buffer; runs in build/crossed/runs/clock_buffer/x/spec\n",
    case("clock_buffer_truncated.out"),
    "clock_buffer ss_cold: delay_ps=fast\n",
    "clock_buffer ss_cold: delay_ps=8.1 duty_error_ps=0.2\n",
    "clock_buffer ss_cold: \n",
    "clock_buffer ss_cold: delay_ps=8.1..\n",
    "clock_buffer ss_cold: delay_ps=1..2..3\n",
    "clock_buffer ss_cold: delay_ps=8.1\nclock_buffer ss_cold: delay_ps=8.2\n",
])
def test_parser_rejects_missing_or_garbled_output(text):
    with pytest.raises(CrossedError):
        crossed.parse_figures(text, "clock_buffer")


def test_parser_ignores_another_bench():
    with pytest.raises(CrossedError, match="no result line"):
        crossed.parse_figures(case("tx_mux2_tt.out"), "clock_buffer")


def test_refused_run_is_a_failure():
    run = crossed.read_run("clock_buffer", SLOW_RC.key, case("clock_buffer_refused.out"), 2)
    assert not run.ran()
    assert "never uses {cscale}" in run.problem
    assert run.problem.startswith("exit code 2, SIGNOFF ERROR")
    run = crossed.read_run("clock_buffer", SLOW_RC.key, case("clock_buffer_ss_cold_high_vdd.out"), 1)
    assert not run.ran()
    assert crossed.read_run("clock_buffer", SLOW_RC.key, "", 2, stderr="Traceback: signoff crashed\n").problem == "exit code 2, Traceback: signoff crashed"
    assert crossed.read_run("clock_buffer", SLOW_RC.key, "", -9).problem == "exit code -9"


def test_failed_simulation_keeps_its_reason():
    run = crossed.read_run("slicer", HIGH_VDD.key, case("slicer_failed.out"), 1)
    assert not run.ran()
    assert run.problem.startswith("exit code 1, ngspice: error: a ramp starts beyond its threshold")
    with pytest.raises(CrossedError, match="unreadable figure"):
        crossed.parse_figures(case("slicer_failed.out"), "slicer")


DETECTOR_ROWS = {
    "detector_false_detects": "detector.false_detects",
    "detector_missed_phases": "detector.missed_phases",
    "detector_zero_flag": "detector.zero_flag",
    "detector_far_margin": "detector.far_margin_mv",
    "detector_echo_margin": "detector.echo_margin_mv",
    "far_swing": "swing.far_pad_mvppd",
}


def test_shortened_line_takes_rows_from_values():
    stdout, values = case("detector_shortened.out"), case("detector_values.csv")
    figures = crossed.parse_figures(stdout, "detector")
    assert figures["open_best_mv"] == [35.5]
    assert "missed_phases" not in figures
    run = crossed.read_run("detector", "ff_hot_low_vdd", stdout, 1, values=values, rows=DETECTOR_ROWS)
    assert run.ran()
    assert run.figures["missed_phases"] == [6.0]
    assert run.figures["far_margin_mv"] == [-18.7]
    assert run.figures["echo_margin_mv"] == [5.971]
    assert crossed.cell(run, Figure("detector", "missed_phases", "missed", Target(high=0))) == ("**6**", True)
    run = crossed.read_run("detector", "ff_hot_low_vdd", stdout, 1)
    assert crossed.cell(run, Figure("detector", "missed_phases", "missed", Target(high=0))) == ("no figure", True)


def test_row_values_of_another_bench_are_ignored():
    values = "row,where,value,unit,netlist\nfar_swing,ss_cold,176.5,mVppd,schematic\n"
    assert crossed.row_figures(values, "detector", DETECTOR_ROWS) == {}
    assert crossed.row_figures(values, "swing", DETECTOR_ROWS) == {"far_pad_mvppd": [176.5]}
    assert crossed.row_figures("", "swing", DETECTOR_ROWS) == {}


@pytest.mark.parametrize("values", [
    "row,where,value,unit,netlist\nfar_swing,ss_cold,,mVppd,schematic\n",
    "row,where,value,unit,netlist\nfar_swing,ss_cold,large,mVppd,schematic\n",
    "name;value\nfar_swing;176\n",
])
def test_garbled_values_fail(values):
    with pytest.raises(CrossedError):
        crossed.row_figures(values, "swing", DETECTOR_ROWS)
    run = crossed.read_run("swing", "x", "swing ss_cold: far_pad_mvppd=176.5\n", 0, values=values, rows=DETECTOR_ROWS)
    assert not run.ran()


def test_rows_of_the_configuration():
    rows = crossed.specification_rows()
    assert rows["far_swing"] == "swing.far_pad_mvppd"
    assert rows["offset_residual"] == "offset.residual_mv"


def test_missed_specification_row_is_a_run():
    run = crossed.read_run("rloss", HIGH_VDD.key, case("rloss_row_missed.out"), 1)
    assert run.ran()
    assert run.figures["high_db"] == [-7.7151]
    figure = Figure("rloss", "high_db", "return loss (dB)", Target(high=-10))
    assert crossed.cell(run, figure) == ("**-7.72**", True)
    assert not crossed.read_run("rloss", HIGH_VDD.key, case("rloss_row_missed.out"), 2).ran()
    assert not crossed.read_run("rloss", HIGH_VDD.key, case("rloss_row_missed.out").replace("missed", "met"), 1).ran()


def test_garbled_run_is_a_failure():
    run = crossed.read_run("clock_buffer", HIGH_VDD.key, case("clock_buffer_truncated.out"), 0)
    assert not run.ran()
    assert crossed.cell(run, FIGURES[0]) == ("no run", True)


# Targets and the worst value

def test_target_sides():
    assert Target(high=-10).met(-12.5)
    assert not Target(high=-10).met(-8.0)
    assert Target(low=215).met(230)
    assert not Target(low=215).met(199)
    assert Target(45, 55).met(52.7)
    assert not Target(45, 55).met(413)
    assert not Target(45, 55).met(44.7)
    assert not Target(high=0).met(float("nan"))
    assert Target().met(1e9)


@pytest.mark.parametrize("values, target, expected", [
    ([127.0, 99.0], Target(low=100), 99.0),
    ([3.1, 2.0], Target(high=3), 3.1),
    ([52.7, 413.0], Target(45, 55), 413.0),
    ([44.0, 55.5], Target(45, 55), 44.0),
    ([0.0, 2.0], Target(high=0), 2.0),
])
def test_worst_in_both_orders(values, target, expected):
    assert crossed.worst(values, target) == expected
    assert crossed.worst(list(reversed(values)), target) == expected


def test_cell_judges_the_worst_of_repeated_figures():
    figure = Figure("slicer", "trim_range_mv", "range (mV)", Target(low=90))
    for line in ("trim_range_mv=107, trim_range_mv=81", "trim_range_mv=81, trim_range_mv=107"):
        run = crossed.read_run("slicer", "x", f"slicer ss_cold: {line}\n", 0)
        assert crossed.cell(run, figure) == ("**81**", True)


def test_worst_needs_a_value():
    with pytest.raises(CrossedError):
        crossed.worst([], Target(high=1))


# Table writer

def test_known_table():
    text = crossed.table(FIGURES, (HIGH_VDD, SLOW_RC), known_runs(), CORNERS)
    expected = """\
| Crossing | From corner | Process | Supply (V) | Temperature (C) | rscale | cscale |
|---|---|---|---|---|---|---|
| ss_cold_high_vdd | ss_cold | ss | 0.735 | -40 | 1.15 | 1.10 |
| ff_cold_slow_rc | ff_cold | ff | 0.735 | -40 | 1.15 | 1.10 |

| Figure | Target | ss_cold_high_vdd | ff_cold_slow_rc | Misses |
|---|---|---|---|---|
| clock_buffer, delay (ps) | 20 or less | 8.37 | no run | ff_cold_slow_rc |
| clock_buffer, duty-cycle error (ps) | 0.1 or less | **0.139** | no run | ss_cold_high_vdd, ff_cold_slow_rc |
| tx_mux2, 8:1 tree errors | 0 | 0 | no figure | ff_cold_slow_rc |
| tx_mux2, launch copy delay (ps) | reported | 7.48 | 5.25 | none |
"""
    assert text == expected


def test_failures_name_every_run_that_did_not_give_its_figures():
    found = crossed.failures(["clock_buffer", "tx_mux2"], FIGURES, (HIGH_VDD, SLOW_RC), known_runs())
    assert len(found) == 2
    assert found[0].startswith("clock_buffer at ff_cold_slow_rc: exit code 2, SIGNOFF ERROR")
    assert found[1] == "tx_mux2 at ff_cold_slow_rc: no figure errors"
    runs = known_runs()
    del runs[("tx_mux2", HIGH_VDD.key)]
    assert "tx_mux2 at ss_cold_high_vdd: not run" in crossed.failures(["tx_mux2"], FIGURES, (HIGH_VDD,), runs)


def test_crossings_from_the_locked_corners():
    rows = {crossing.key: (process, values) for crossing, process, values in crossed.crossing_rows(crossed.CROSSINGS, crossed.locked_corners())}
    assert rows["ff_hot_low_vdd"] == ("ff", {"vdd": 0.665, "temp": 125.0, "rscale": 0.85, "cscale": 0.90})
    assert rows["ss_cold_high_vdd"] == ("ss", {"vdd": 0.735, "temp": -40, "rscale": 1.15, "cscale": 1.10})
    assert rows["ss_hot_fast_rc"] == ("ss", {"vdd": 0.665, "temp": 125, "rscale": 0.85, "cscale": 0.90})
    assert rows["ff_cold_slow_rc"] == ("ff", {"vdd": 0.735, "temp": -40, "rscale": 1.15, "cscale": 1.10})
    with pytest.raises(CrossedError):
        crossed.crossing_rows((Crossing("x", "nocorner", ()),), CORNERS)
    with pytest.raises(CrossedError):
        crossed.crossing_rows((Crossing("x", "ss_cold", (("width", "2"),)),), CORNERS)


# README section

def test_section_replaces_only_between_markers():
    text = f"# aucbidi\n\nbefore\n{crossed.START_MARKER}\nold table\n{crossed.END_MARKER}\nafter\n"
    result = crossed.replace_section(text, "new table\n")
    assert result == f"# aucbidi\n\nbefore\n{crossed.START_MARKER}\nnew table\n{crossed.END_MARKER}\nafter\n"
    assert crossed.replace_section(result, "new table\n") == result


@pytest.mark.parametrize("text", [
    "no markers\n",
    f"{crossed.START_MARKER}\nonly the start\n",
    f"{crossed.END_MARKER}\n{crossed.START_MARKER}\n",
    f"{crossed.START_MARKER}\n{crossed.END_MARKER}\n{crossed.START_MARKER}\n{crossed.END_MARKER}\n",
])
def test_section_needs_both_markers_in_order(text):
    with pytest.raises(CrossedError):
        crossed.replace_section(text, "table\n")


# Whole collect from saved logs

def save(logs, bench, crossing, stdout, returncode, stderr=""):
    stem = logs / f"{bench}.{crossing.key}"
    Path(f"{stem}.out").write_text(stdout)
    Path(f"{stem}.err").write_text(stderr)
    Path(f"{stem}.json").write_text(json.dumps({"command": [], "returncode": returncode, "cpu_seconds": 50.0}))


def test_collect_fails_on_a_refused_run(tmp_path, capsys):
    logs = tmp_path / "logs"
    logs.mkdir()
    for crossing in crossed.CROSSINGS:
        if "rc" in crossing.key:
            save(logs, "clock_buffer", crossing, case("clock_buffer_refused.out"), 2)
        else:
            save(logs, "clock_buffer", crossing, case("clock_buffer_ss_cold_high_vdd.out"), 0)
    readme = tmp_path / "README.md"
    readme.write_text(f"{crossed.START_MARKER}\n{crossed.END_MARKER}\n")

    code = crossed.main(["--collect", "--bench", "clock_buffer", "--out", str(tmp_path), "--readme", str(readme)])
    assert code == 1
    table = (tmp_path / "table.md").read_text()
    assert "| clock_buffer, delay (ps) | 20 or less | 8.37 | 8.37 | no run | no run | no run |" in table
    assert "Of 5 bench runs, 2 gave figures, 3 failed or were refused and 0 were not run. CPU time 250 s" in table
    assert "wall time not recorded" in table
    assert readme.read_text() == f"{crossed.START_MARKER}\n{crossed.END_MARKER}\n"
    assert "failed: clock_buffer at ss_cold_fast_rc" in capsys.readouterr().out


def test_collect_without_logs_fails(tmp_path):
    code = crossed.main(["--collect", "--bench", "tx_mux2", "--out", str(tmp_path), "--readme", str(tmp_path / "README.md")])
    assert code == 1
    table = (tmp_path / "table.md").read_text()
    assert "no run" in table
    assert "Not run: tx_mux2." in table


def test_unknown_bench_fails(tmp_path):
    assert crossed.main(["--bench", "nobench", "--out", str(tmp_path)]) == 2


def test_command_sets_every_override():
    crossing = {crossing.key: crossing for crossing in crossed.CROSSINGS}["ff_hot_low_vdd"]
    words = crossed.command("driver", crossing, Path("build/crossed/runs/driver/ff_hot_low_vdd"))
    assert words == ["signoff", "sim", "signoff/aucbidi.toml", "driver", "--corner", "ff_cold",
                     "--at", "temp=125", "--at", "vdd=0.665", "-j", "1",
                     "--out", "build/crossed/runs/driver/ff_hot_low_vdd"]


def test_unknown_crossing_fails(tmp_path):
    assert crossed.main(["--crossing", "tt_warm", "--out", str(tmp_path)]) == 2
