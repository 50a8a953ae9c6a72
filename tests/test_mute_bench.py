"""Mute bench measurement tests."""

from pathlib import Path

import pytest

import bench_runs

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "mute" / "levels.sp"
MEASURE = ROOT / "benches" / "blocks" / "mute_measure.sp"


def run_deck(tmp_path, changes=None, drop=None):
    """The known circuit, with .param lines changed and a source dropped, through the measurement."""
    lines = ["mute measurement test"]
    for line in CASE.read_text().splitlines():
        if drop and line.startswith(drop + " "):
            continue
        lines.append(line)
    lines += [f".param {name}={value}" for name, value in (changes or {}).items()]
    lines += [f".include {MEASURE}", ".end"]
    print(f"running ngspice on the mute measurement with {changes or {}}, dropping {drop}", flush=True)
    return bench_runs.run_measure_deck(tmp_path, lines)


def test_levels_of_a_known_circuit(tmp_path):
    code, figures = run_deck(tmp_path)
    assert code == 0
    assert figures["slicer_mv"] == pytest.approx(10, abs=1e-3)
    assert figures["far_pad_mv"] == pytest.approx(-20, abs=1e-3)
    assert figures["replica_mv"] == pytest.approx(1, abs=1e-3)
    assert figures["gate_mv"] == pytest.approx(-4, abs=1e-3)
    assert figures["pad_common_mv"] == pytest.approx(400, abs=1e-3)
    # the pad steps from 0 to 20 mV halfway through the 0.5 ns window
    assert figures["pad_mv"] == pytest.approx(10, abs=0.1)


def test_levels_keep_their_sign(tmp_path):
    code, figures = run_deck(tmp_path, {"pad_before": -0.02, "pad_after": -0.02, "slicer": -0.01, "far": 0.02})
    assert code == 0
    assert figures["pad_mv"] == pytest.approx(-20, abs=1e-3)
    assert figures["slicer_mv"] == pytest.approx(-10, abs=1e-3)
    assert figures["far_pad_mv"] == pytest.approx(20, abs=1e-3)


def test_window_is_the_last_part_of_the_run(tmp_path):
    code, figures = run_deck(tmp_path, {"step_at": 1.4e-9})
    assert code == 0
    assert figures["pad_mv"] == pytest.approx(20, abs=1e-3)
    code, figures = run_deck(tmp_path, {"step_at": 1.9e-9})
    assert code == 0
    assert figures["pad_mv"] == pytest.approx(4, abs=0.1)


@pytest.mark.parametrize("source", ["Vsump", "Vpadn", "Vfarp"])
def test_missing_node_fails(tmp_path, source):
    code, figures = run_deck(tmp_path, drop=source)
    assert code != 0
    assert "pad_mv" not in figures
