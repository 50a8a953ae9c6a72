# Wire-load report tests

import json
import os
from pathlib import Path

import pytest

from aucbidi import wireload
from aucbidi.wireload import Rule, WireLoadError

CASES = Path(__file__).parent / "cases" / "wireload"
ROWS = {"prbs_corners": "lane.bit_errors", "prbs_bits": "lane.bits_each_way", "eye_height": "lane.eye_height_mv",
        "eye_width": "lane.eye_width_ui", "energy": "lane.energy_pj"}


def case(name):
    return (CASES / name).read_text()


def netlist_value(text, name):
    return next(line.split()[3] for line in text.splitlines() if line.split()[:1] == [name])


def farads(value, cscale=1.0):
    return eval(value.strip("{}").replace("f", "e-15").replace("cscale", str(cscale)))


# Wire loads from the schematic

def test_schematic_gives_wire_capacitors_only():
    found = wireload.schematic_wire_loads(case("follower.sch"))
    assert [name for name, _ in found] == ["C1", "C2", "C4"]
    assert dict(found)["C2"] == "wire across the slice"
    print("wire loads:", found)


def test_schematic_repeated_or_unreadable_fails():
    line = 'C {devices/capa.sym} 0 0 0 0 {name=C1 value=1f m=1 comment="local wire"}\n'
    with pytest.raises(WireLoadError, match="more than once"):
        wireload.schematic_wire_loads(line + line)
    with pytest.raises(WireLoadError, match="unreadable capacitor"):
        wireload.schematic_wire_loads('C {devices/capa.sym} 0 0 0 0 {name=C1 value=1f\ncomment="local wire"}\n')
    with pytest.raises(WireLoadError, match="without a name"):
        wireload.schematic_wire_loads('C {devices/capa.sym} 0 0 0 0 {value=1f comment="local wire"}\n')


# Doubling in the netlist

def test_every_wire_load_of_a_cell_doubles():
    text, doubled = wireload.double_cell("follower", case("follower.sch"), case("follower.spice"),
                                         Rule("follower", None, "every net"))
    assert [load.name for load in doubled] == ["C1", "C2", "C4"]
    before = case("follower.spice")
    for name, cscale in (("C1", 1.0), ("C2", 1.1), ("C4", 0.9)):
        assert farads(netlist_value(text, name), cscale) == pytest.approx(2 * farads(netlist_value(before, name), cscale))

    # the pad capacitor and every other line stay as they were
    assert netlist_value(text, "C3") == "{150f*cscale}"
    changed = [pair for pair in zip(before.splitlines(), text.splitlines()) if pair[0] != pair[1]]
    assert len(changed) == 3 and len(text.splitlines()) == len(before.splitlines())
    print("doubled:", [load.name for load in doubled])


def test_rule_takes_only_its_nets():
    text, doubled = wireload.double_cell("follower", case("follower.sch"), case("follower.spice"),
                                         Rule("follower", ("pad",), "pad"))
    assert [(load.name, load.nodes) for load in doubled] == [("C2", ("pad", "vss"))]
    assert netlist_value(text, "C1") == "{0.15f*cscale}"
    assert netlist_value(text, "C2") == "{2*(2f*cscale)}"


def test_missing_instance_fails():
    netlist = "\n".join(line for line in case("follower.spice").splitlines() if not line.startswith("C2 "))
    with pytest.raises(WireLoadError, match="instance C2 is not in the netlist"):
        wireload.double_cell("follower", case("follower.sch"), netlist, Rule("follower", None, "every net"))


def test_expected_cell_without_wire_loads_fails():
    with pytest.raises(WireLoadError, match="no wire load on inp"):
        wireload.double_cell("follower", case("follower.sch"), case("follower.spice"),
                             Rule("follower", ("inp",), "inputs"))
    text, doubled = wireload.double_cell("follower", case("follower.sch"), case("follower.spice"),
                                         Rule("follower", ("inp",), "inputs", expected=False))
    assert doubled == [] and text == case("follower.spice")


def test_netlist_copy_and_stale_netlist(tmp_path):
    source, schematics, target = tmp_path / "netlists", tmp_path / "xschem", tmp_path / "doubled"
    source.mkdir()
    schematics.mkdir()
    (schematics / "follower.sch").write_text(case("follower.sch"))
    (source / "follower.spice").write_text(case("follower.spice"))
    (source / "other.spice").write_text("C9 a vss 1f\n")
    rules = (Rule("follower", None, "every net"),)
    doubled = wireload.write_netlists(["follower", "other"], source, schematics, target, rules)
    assert len(doubled) == 3
    assert (target / "other.spice").read_text() == "C9 a vss 1f\n"
    assert "{2*(0.15f*cscale)}" in (target / "follower.spice").read_text()

    # a schematic edited after its netlist was written
    later = (source / "follower.spice").stat().st_mtime + 10
    os.utime(schematics / "follower.sch", (later, later))
    with pytest.raises(WireLoadError, match="run make netlist"):
        wireload.write_netlists(["follower", "other"], source, schematics, target, rules)

    # a rule's cell that the library lacks, and a cell without a netlist
    with pytest.raises(WireLoadError, match="not in the library"):
        wireload.write_netlists(["other"], source, schematics, target, rules)
    with pytest.raises(WireLoadError, match="cannot read the netlist of absent"):
        wireload.write_netlists(["absent"], source, schematics, target, ())


def test_project_schematics_have_the_expected_wire_loads():
    found = {}
    for rule in wireload.RULES:
        schematic = (wireload.SCHEMATICS / f"{rule.cell}.sch").read_text()
        found[rule.cell] = [name for name, _ in wireload.schematic_wire_loads(schematic)]
        assert bool(found[rule.cell]) or not rule.expected, rule.cell
    assert found["pad_esd"] == []
    print({cell: len(names) for cell, names in found.items()})


# Figures of a run

def test_figures_from_result_line_rows_and_log():
    values = "row,corner,value\nenergy,tt,0.528\n"
    figures = wireload.read_figures("lane", case("lane_tt.out"), 0, values, case("lane_tt_command.log"), ROWS)
    assert figures["eye_height_mv"] == 102.1
    assert figures["eye_width_ui"] == 0.722
    assert figures["bit_errors"] == 0
    assert figures["cpu_seconds_per_bit"] == 2.46
    print("lane figures:", len(figures))


def test_log_that_disagrees_fails():
    log = case("lane_tt_command.log").replace("eye_height_mv = 102.1", "eye_height_mv = 51.05")
    with pytest.raises(WireLoadError, match="eye_height_mv"):
        wireload.read_figures("lane", case("lane_tt.out"), 0, "", log, ROWS)
    with pytest.raises(WireLoadError, match="not a number"):
        wireload.read_figures("lane", case("lane_tt.out"), 0, "", "eye_height_mv = 1O2.1\n", ROWS)


def test_garbled_or_failed_run_fails():
    with pytest.raises(WireLoadError, match="far_pad_mvppd"):
        wireload.read_figures("swing", case("swing_garbled.out"), 0)
    with pytest.raises(WireLoadError, match="exit code 1, .*seeds 3, 4"):
        wireload.read_figures("offset", case("offset_failed.out"), 1)
    with pytest.raises(WireLoadError, match="no result line"):
        wireload.read_figures("swing", "", 0)
    with pytest.raises(WireLoadError, match="printed 2 times"):
        wireload.read_figures("swing", "swing tt: far_pad_mvppd=286.7, far_pad_mvppd=280.1\n", 0)


def test_collect_without_record(tmp_path):
    record, figures, problem = wireload.collect(tmp_path, "doubled", "swing", "tt", {})
    assert record is None and figures == {} and "no record" in problem


# Baseline

def test_baseline_reads_numbers_and_no_figure():
    figures = [figure for figure in wireload.FIGURES if figure.key in
               ("lane.bit_errors", "lane.eye_height_mv", "swing.far_pad_mvppd", "offset.residual_mv")]
    source, baseline = wireload.read_baseline(CASES / "baseline.toml", ["tt"], figures)
    assert source == "a typed-in set of figures"
    assert baseline == {"tt": {"lane.bit_errors": 0.0, "lane.eye_height_mv": 102.1, "swing.far_pad_mvppd": 286.7}}


def test_baseline_missing_or_garbled_fails(tmp_path):
    figures = [figure for figure in wireload.FIGURES if figure.key in ("lane.eye_height_mv", "swing.far_pad_mvppd")]
    path = tmp_path / "baseline.toml"
    cases = {
        "missing swing.far_pad_mvppd": 'source = "x"\n[tt.lane]\neye_height_mv = 102.1\n',
        "not a number": 'source = "x"\n[tt.lane]\neye_height_mv = "102.1 mV"\n[tt.swing]\nfar_pad_mvppd = 286.7\n',
        "unknown lane.eye_height": 'source = "x"\n[tt.lane]\neye_height = 1.0\neye_height_mv = 1.0\n[tt.swing]\nfar_pad_mvppd = 1.0\n',
        "no figures at ff_cold": 'source = "x"\n[tt.lane]\neye_height_mv = 1.0\n[tt.swing]\nfar_pad_mvppd = 1.0\n',
        "names no source": '[tt.lane]\neye_height_mv = 1.0\n[tt.swing]\nfar_pad_mvppd = 1.0\n',
        "unknown corners: nokit": 'source = "x"\n[nokit.lane]\neye_height_mv = 1.0\n',
        "cannot read": 'source = "x"\n[tt.lane\n',
    }
    for message, text in cases.items():
        path.write_text(text)
        corners = ["tt", "ff_cold"] if "ff_cold" in message else ["tt"]
        with pytest.raises(WireLoadError, match=message):
            wireload.read_baseline(path, corners, figures)
    with pytest.raises(WireLoadError, match="cannot read"):
        wireload.read_baseline(tmp_path / "absent.toml", ["tt"], figures)


# Table

def test_change_sign_and_missing_figures():
    figure = wireload.Figure("lane", "eye_height_mv", "Eye height (mV)", 1)
    lower = wireload.corner_table("tt", {figure.key: 102.1}, {figure.key: 100.0}, {figure.key: "50 or more"}, [figure])
    higher = wireload.corner_table("tt", {figure.key: 100.0}, {figure.key: 102.1}, {}, [figure])
    assert "| Eye height (mV) | 102.1 | 100.0 | -2.1 | 50 or more |" in lower
    assert "| Eye height (mV) | 100.0 | 102.1 | +2.1 |  |" in higher
    same = wireload.corner_table("tt", {figure.key: 100.0}, {figure.key: 100.02}, {}, [figure])
    assert "| 100.0 | 100.0 | 0.0 |" in same
    missing = wireload.corner_table("tt", {}, {figure.key: 100.0}, {}, [figure])
    assert "| no figure | 100.0 |  |" in missing


def test_limits_come_from_the_locked_rows():
    limits = wireload.limit_texts()
    assert limits["lane.eye_height_mv"] == "50 or more"
    assert limits["lane.bit_errors"] == "0"
    assert limits["lane.energy_pj"] == "1 or less at tt"
    assert limits["lane.eye_width_ui"].endswith("(stretch)")


def test_report_section_between_markers():
    text = f"# Wire loads\n\nbefore\n{wireload.START_MARKER}\nold\n{wireload.END_MARKER}\nafter\n"
    result = wireload.replace_section(text, "new table")
    assert result == f"# Wire loads\n\nbefore\n{wireload.START_MARKER}\nnew table\n{wireload.END_MARKER}\nafter\n"
    with pytest.raises(WireLoadError, match="exactly once"):
        wireload.replace_section("no markers\n", "new table")
    with pytest.raises(WireLoadError, match="before the start"):
        wireload.replace_section(f"{wireload.END_MARKER}\n{wireload.START_MARKER}\n", "x")


def test_commands_point_at_the_netlists():
    doubled = wireload.command("lane", "tt", Path("build/wireload/doubled/lane/tt"), "build/wireload/xschem", 1)
    assert doubled[:6] == ["signoff", "sim", "signoff/aucbidi.toml", "-D", "netlists=build/wireload/xschem", "lane"]
    assert doubled[doubled.index("--corner") + 1] == "tt"
    normal = wireload.command("lane", "tt", Path("x"), None, 1)
    assert "-D" not in normal
    assert wireload.environment(2)["AUCBIDI_FIT_WORKERS"] == "1"
    assert wireload.environment(1)["AUCBIDI_FIT_WORKERS"] == "2"


def test_collect_reads_a_finished_run(tmp_path):
    folder = wireload.run_folder(tmp_path, "doubled", "lane", "tt")
    (folder / "spec" / "lane" / "tt").mkdir(parents=True)
    (folder.parent / "tt.json").write_text('{"returncode": 1, "cpu_seconds": 2500.0, "wall_seconds": 1800.0}')
    (folder.parent / "tt.out").write_text(case("lane_tt.out"))
    (folder / "spec" / "values.csv").write_text("row,corner,value\neye_width,tt,0.722\n")
    (folder / "spec" / "lane" / "tt" / "command.log").write_text(case("lane_tt_command.log"))
    record, figures, problem = wireload.collect(tmp_path, "doubled", "lane", "tt", ROWS)
    assert problem == ""
    assert record["cpu_seconds"] == 2500.0 and record["finished"] > 0
    assert figures["eye_width_ui"] == 0.722 and figures["cpu_seconds_per_bit"] == 2.46

    # exit code 1 without a missed row is a failed run
    (folder.parent / "tt.out").write_text(case("lane_tt.out").replace("missed on", "met on"))
    record, figures, problem = wireload.collect(tmp_path, "doubled", "lane", "tt", ROWS)
    assert figures == {} and "exit code 1" in problem


def test_partial_offset_from_a_stopped_bench():
    log = ("offset: seed  3: failed: no threshold within the ramp\n"
           "offset: worst after trim over the 17 seeds measured -53.90 mV (seed 10, slicer b), 750 CPU s\n")
    assert wireload.partial_offset(log) == {"partial_residual_mv": 53.9, "partial_seeds": 17.0}
    assert wireload.partial_offset("offset: seed  3: failed: no threshold within the ramp\n") == {}
    assert wireload.partial_offset(log + log) == {}


def test_list_of_doubled_loads_reads_back(tmp_path):
    _, doubled = wireload.double_cell("follower", case("follower.sch"), case("follower.spice"),
                                      Rule("follower", None, "every net"))
    path = tmp_path / "doubled.json"
    path.write_text(json.dumps([load.__dict__ for load in doubled]))
    assert wireload.read_loads(path) == doubled
    table = wireload.wire_load_table(doubled)
    assert "| `follower` | C2 | `pad` | 2f | wire across the slice |" in table
    path.write_text('[{"cell": "follower"}]')
    with pytest.raises(WireLoadError, match="cannot read the list"):
        wireload.read_loads(path)


def test_captured_lane_run_with_a_missed_row():
    figures = wireload.read_figures("lane", case("lane_ss_cold.out"), 1)
    assert figures["bit_errors"] == 41 and figures["slicer_bit_errors"] == 0
    assert figures["eye_height_mv"] == 150.7 and figures["eye_width_ui"] == 0.793
    assert figures["energy_pj"] == 0.2918
