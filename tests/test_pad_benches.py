"""Pad bench measurement tests."""

import math
from pathlib import Path

import pytest

import bench_runs

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "pad"


def run_deck(tmp_path, params, include):
    """Run a known circuit through a measurement and return its exit code and printed figures."""
    lines = ["pad measurement test"]
    lines += [f".param {name}={value}" for name, value in params.items()]
    lines += [f".include {include}", ".end"]
    print(f"running ngspice on {include.name} with {params}", flush=True)
    return bench_runs.run_measure_deck(tmp_path, lines)


def reflection_db(magnitude):
    return 20 * math.log10(magnitude)


# Return loss

def rloss(tmp_path, **changes):
    params = {"r_one": 50, "r_zero": 50, "c_leg": 1e-21, "l_leg": 1, "polarity": 1, "drive_state": 1} | changes
    return run_deck(tmp_path, params, CASES / "rloss_legs.sp")


def test_rloss_matched_legs(tmp_path):
    code, figures = rloss(tmp_path)
    assert code == 0
    assert figures["high_db"] < -60
    assert figures["low_db"] < -60
    assert figures["high_pad_mv"] == pytest.approx(200, abs=0.1)
    assert figures["low_pad_mv"] == pytest.approx(-200, abs=0.1)


@pytest.mark.parametrize("r_one, r_zero", [(50, 100), (100, 50)])
def test_rloss_states_kept_apart(tmp_path, r_one, r_zero):
    code, figures = rloss(tmp_path, r_one=r_one, r_zero=r_zero)
    assert code == 0
    mismatched = reflection_db(1 / 3)
    high, low = (figures["high_db"], figures["low_db"]) if r_one == 100 else (figures["low_db"], figures["high_db"])
    assert high == pytest.approx(mismatched, abs=0.01)
    assert low < -60


def test_rloss_worst_at_top_of_band(tmp_path):
    code, figures = rloss(tmp_path, c_leg=150e-15)
    assert code == 0
    x = 2 * math.pi * 8e9 * 50 * 150e-15
    expected = reflection_db(x / math.sqrt(4 + x * x))
    assert figures["high_db"] == pytest.approx(expected, abs=0.02)
    assert figures["low_db"] == pytest.approx(expected, abs=0.02)
    assert figures["high_worst_ghz"] == pytest.approx(8, rel=1e-3)


def test_rloss_worst_at_bottom_of_band(tmp_path):
    code, figures = rloss(tmp_path, l_leg=1e-6)
    assert code == 0
    expected = reflection_db(1 / math.sqrt(1 + (2 * math.pi * 10e6 * 1e-6 / 25) ** 2))
    assert figures["high_db"] == pytest.approx(expected, abs=0.02)
    assert figures["high_worst_ghz"] == pytest.approx(0.01, rel=1e-3)


def test_rloss_refuses_pad_against_state(tmp_path):
    code, figures = rloss(tmp_path, polarity=-1)
    assert code != 0
    assert "high_db" not in figures and "low_db" not in figures


def test_rloss_fails_without_state_parameter(tmp_path):
    params = {"r_one": 50, "r_zero": 50, "c_leg": 1e-21, "l_leg": 1, "polarity": 1}
    code, figures = run_deck(tmp_path, params, CASES / "rloss_legs.sp")
    assert code != 0
    assert "high_db" not in figures


# Far-pad swing

def swing(tmp_path, **changes):
    params = {"source_high": 0.3, "source_low": -0.15, "polarity": 1} | changes
    return run_deck(tmp_path, params, CASES / "swing_source.sp")


def test_swing_known_source(tmp_path):
    code, figures = swing(tmp_path)
    assert code == 0
    assert figures["far_high_mv"] == pytest.approx(100, abs=0.1)
    assert figures["far_low_mv"] == pytest.approx(-50, abs=0.1)
    assert figures["far_pad_mvppd"] == pytest.approx(150, abs=0.1)
    assert figures["launch_mvppd"] == pytest.approx(300, abs=0.2)


def test_swing_reads_negative_when_inverted(tmp_path):
    code, figures = swing(tmp_path, polarity=-1)
    assert code == 0
    assert figures["far_pad_mvppd"] == pytest.approx(-150, abs=0.1)


def test_swing_fails_without_run_length(tmp_path):
    (tmp_path / "case.sp").write_text((CASES / "swing_source.sp").read_text()
                                      .replace(".param run_bits=32\n", "")
                                      .replace("../../../benches", str(ROOT / "benches")))
    code, figures = run_deck(tmp_path, {"source_high": 0.3, "source_low": -0.15, "polarity": 1}, tmp_path / "case.sp")
    assert code != 0
    assert "far_pad_mvppd" not in figures


def test_swing_fails_without_far_pad(tmp_path):
    (tmp_path / "case.sp").write_text((CASES / "swing_source.sp").read_text()
                                      .replace("farp", "far_end_p").replace("farn", "far_end_n")
                                      .replace("../../../benches", str(ROOT / "benches")))
    code, figures = run_deck(tmp_path, {"source_high": 0.3, "source_low": -0.15, "polarity": 1}, tmp_path / "case.sp")
    assert code != 0
    assert "far_pad_mvppd" not in figures
