# Clock detector bench tests

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from aucbidi import detector_bench as bench

ROOT = Path(__file__).resolve().parent.parent
UI = bench.UI
PERIOD = bench.PERIOD


def table(crossing):
    """Passes per window of a detector that passes below the crossing code."""
    return lambda code: bench.ZERO_SAMPLES if code < crossing else 0


# Sign-sign zero

def test_zero_above_start():
    print("detector zero with the crossing at +3")
    code, done, path = bench.sign_sign(table(3))
    assert done
    assert path == [0, 1, 2, 3, 2, 3, 2]
    assert code == 2


def test_zero_below_start():
    print("detector zero with the crossing at -2")
    code, done, path = bench.sign_sign(table(-2))
    assert done
    assert path == [0, -1, -2, -3, -2, -3, -2]
    assert code == -2


def test_zero_needs_more_than_half():
    print("exactly half of a window passing steps down")
    code, done, _ = bench.sign_sign(lambda code: bench.ZERO_SAMPLES // 2 if code >= 0 else bench.ZERO_SAMPLES)
    assert done and code == 0


def test_zero_times_out_at_the_rail():
    print("a detector that always passes runs the trim to +31 and times out")
    code, done, path = bench.sign_sign(lambda code: bench.ZERO_SAMPLES)
    assert not done
    assert code == 31
    assert len(path) == bench.ZERO_STEPS + 1


# Decision table

def test_table_infers_between_measured_codes():
    print("unmeasured codes take their neighbours' shared decision")
    passes = bench.monotone_table({-7: 1.0, 0: 1.0, 1: 0.0, 7: 0.0})
    assert passes(-3) == bench.ZERO_SAMPLES
    assert passes(5) == 0
    assert passes(-31) == bench.ZERO_SAMPLES
    assert passes(31) == 0


def test_table_refuses_a_rising_pass_rate():
    print("passes that rise with the trim are refused")
    with pytest.raises(bench.DetectorError, match="do not fall"):
        bench.monotone_table({0: 0.0, 7: 1.0})


def test_table_refuses_an_open_bracket():
    print("a code between a pass and a fail must be measured")
    passes = bench.monotone_table({0: 1.0, 7: 0.0})
    with pytest.raises(bench.DetectorError, match="not measured"):
        passes(3)


def test_bracket():
    print("fine codes lie between the last pass and the first fail")
    assert bench.bracket({-7: 1.0, 0: 1.0, 7: 0.0}) == [1, 2, 3, 4, 5, 6]
    assert bench.bracket({-7: 1.0, 0: 0.0, 7: 0.0}) == [-6, -5, -4, -3, -2, -1]
    assert bench.bracket({21: 1.0, 28: 1.0}) == [29, 30, 31]
    assert bench.bracket({0: 1.0, 1: 0.0}) == []


def test_scan_count():
    print("the sequencer counts 64 samples of a phase")
    assert bench.scan_count(1.0) == 64
    assert bench.scan_count(0.875) == bench.SCAN_PASS
    assert bench.scan_count(0.0) == 0


def test_code_bits():
    print("trim lines are sign and magnitude, td5 first")
    assert bench.code_bits(13) == [1, 0, 1, 1, 0, 1]
    assert bench.code_bits(-13) == [0, 0, 1, 1, 0, 1]
    assert bench.code_bits(0) == [0, 0, 0, 0, 0, 0]


# Far clock source

def test_clock_edges_step_their_phase():
    print("far clock edges one UI apart, late by the phase of their segment")
    start, dwell = 1e-9, 4 * PERIOD
    edges = bench.clock_edges([0.0, UI / 16], dwell, start, start + 2 * dwell)
    assert np.allclose(np.diff(edges[edges < start]), UI)
    late = edges[edges >= start + dwell]
    assert np.allclose((late % UI), UI / 16, atol=1e-15)
    assert np.allclose(np.diff(late), UI)


def test_clock_points_alternate():
    print("clock legs toggle at every edge")
    points = bench.clock_points(np.array([100e-12, 162.5e-12]), 20e-12, 0.46, 0.24, 300e-12)
    assert points[0].tolist() == [0.0, 0.46]
    assert points[2].tolist() == pytest.approx([110e-12, 0.24])
    assert points[-1].tolist() == pytest.approx([300e-12, 0.46])


def test_stepped_control():
    print("a stepped control line follows its levels")
    text = bench.stepped("td0", "td0", [0, 1, 1, 0], [0.6e-9, 0.85e-9, 1.1e-9, 1.35e-9])
    assert text.startswith("vtd0 td0 0 pwl(")
    assert text.count("{1*vdd}") == 2
    with pytest.raises(bench.DetectorError):
        bench.stepped("td0", "td0", [0, 1], [0.6e-9])


# Decisions from a run

def synthetic_run(case, passing, vdd=0.7):
    """A detector clock at 8 GHz and det following the wanted decision of each segment."""
    time = np.arange(0.0, case.stop, 0.5e-12)
    period = bench.DETECT_PERIOD
    clock = np.where((time % period) < period / 2, vdd, 0.0)

    # det takes the decision of the segment holding the last clock edge, 40 ps after it
    edge = np.floor((time - 40e-12) / period) * period
    segment = np.clip(np.floor((edge - case.settle) / case.dwell).astype(int), 0, case.segments - 1)
    det = np.where(np.asarray(passing)[segment] == 1, vdd, 0.0)
    return {"time": time, "v(xclock.dclk)": clock, "v(det)": det}


def test_decisions_by_segment():
    print("decisions are grouped by segment after the guard time")
    case = bench.Case("test", codes=[13], phases=[0, 1, 2, 3])
    found = bench.decisions(synthetic_run(case, [0, 1, 1, 0]), case, 0.7)
    assert bench.segment_passes(found, case.segments).tolist() == [0.0, 1.0, 1.0, 0.0]
    into = found["instant"] - case.settle - found["segment"] * case.dwell
    assert np.all(into >= bench.GUARD)


def test_decisions_missing_vector():
    print("a run without det fails")
    case = bench.Case("test", codes=[13], phases=[0, 1])
    data = synthetic_run(case, [0, 1])
    del data["v(det)"]
    with pytest.raises(bench.DetectorError, match="v\\(det\\)"):
        bench.decisions(data, case, 0.7)


def test_decisions_missing_segment():
    print("a segment without a decision fails")
    case = bench.Case("test", codes=[13], phases=[0, 1])
    data = synthetic_run(case, [0, 1])
    data["v(xclock.dclk)"] = np.where(data["time"] < case.settle + case.dwell, data["v(xclock.dclk)"], 0.0)
    with pytest.raises(bench.DetectorError, match="segment 1"):
        bench.decisions(data, case, 0.7)


# Threshold, effective sample and margins

def test_static_threshold_from_ramps():
    print("a slicer that passes above 45 mV reads 45 mV")
    vdd = 0.7
    time = np.arange(0.0, bench.RAMP_STOP + bench.READ + 20e-12, 0.5e-12)
    period = bench.DETECT_PERIOD
    data = {"time": time,
            "v(clk)": np.where((time % period) < period / 2, vdd, 0.0),
            "v(clkb)": np.where((time % period) >= period / 2, vdd, 0.0)}
    for unit, (low, high) in enumerate(bench.THRESHOLD_WINDOWS):
        ramp = np.interp(time, [0, bench.RAMP_START, bench.RAMP_STOP], [-0.1, low, high])
        data[f"v(sump{unit})"] = 0.45 + ramp / 2
        data[f"v(sumn{unit})"] = 0.45 - ramp / 2
        held = np.interp(time - 40e-12, time, ramp)
        data[f"v(qa{unit})"] = np.where(held > 0.045, vdd, 0.0)
        data[f"v(qb{unit})"] = data[f"v(qa{unit})"]
    threshold, disagree = bench.read_threshold(data, vdd)
    assert threshold == pytest.approx(0.045, abs=2.5e-3)
    assert disagree == 0


def test_aperture_recovers_a_delay():
    print("the effective sample of a detector that samples 6 ps late")
    time = np.arange(0.0, 4e-9, 0.25e-12)
    summed = 0.08 * np.sin(2 * np.pi * 8e9 * time)
    instants = np.sort(np.random.default_rng(5).uniform(0.5e-9, 3.5e-9, 400))
    passed = (np.interp(instants + 6e-12, time, summed) > 0.045).astype(int)
    found = {"instant": instants, "passed": passed}
    delay, wrong = bench.aperture([(time, summed, found)], 0.045)
    assert delay == pytest.approx(6e-12, abs=1.5e-12)
    assert wrong == 0
    inverted = {"instant": instants, "passed": 1 - passed}
    _, wrong = bench.aperture([(time, summed, inverted)], 0.045)
    assert wrong > 0


def test_signed_margin_follows_the_decision():
    print("margins keep their sign where the decision agrees, and are zero where it does not")
    margin = bench.signed_margin([0.060, 0.030, 0.040, 0.050], [1, 0, 1, 0], 0.045)
    assert margin == pytest.approx([0.015, -0.015, 0.0, 0.0])
    assert bench.signed_margin([0.050, 0.040], [0, 1], 0.045) == pytest.approx([0.0, 0.0])
    with pytest.raises(bench.DetectorError):
        bench.signed_margin([0.05], [2], 0.045)


def test_worst_far_phase_in_either_order():
    print("the far margin is the worst far phase's best detector phase, in either order")
    margins = np.array([[0.010, -0.020], [0.002, 0.004]])
    assert np.min(np.max(margins, axis=1)) == pytest.approx(0.004)
    assert np.min(np.max(margins[::-1], axis=1)) == pytest.approx(0.004)


# Mismatch copies

def test_replace_cell():
    print("a subckt block is exchanged for its drawn copy")
    text = "* cells\n.subckt a x y\nR1 x y 1\n.ends\n.subckt b x\nR2 x 0 1\n.ends\n"
    swapped = bench.replace_cell(text, "a", ".subckt a x y\nR1 x y 2\n.ends\n")
    assert "R1 x y 2" in swapped and "R1 x y 1" not in swapped and "R2 x 0 1" in swapped
    with pytest.raises(bench.DetectorError):
        bench.replace_cell(text, "c", "")


def test_drawn_copies(tmp_path):
    print("seed draws reach the summing copy, the input short and the slicer")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt sum_amp a b\nN1 a b 0 0 nmos_lvt l=20n nfin=4 nf=25\n.ends\n"
                     ".subckt slicer a b\nN1 a b 0 0 nmos_lvt l=20n nfin=4 nf=2\n.ends\n")
    lanes = tmp_path / "clocklane.sp"
    lanes.write_text(".subckt summing_short a b\nNtie a b 0 0 nmos_lvt l=20n nfin=4 nf=15\n.ends summing_short\n")
    first = bench.drawn(cells, lanes, 1, tmp_path / "one")
    again = bench.drawn(cells, lanes, 1, tmp_path / "again")
    other = bench.drawn(cells, lanes, 2, tmp_path / "two")
    assert len(first[2]) == 3
    assert first[2] == again[2] and first[2] != other[2]
    assert first[0].read_text().count("delvtrand") == 2
    assert "delvtrand" in first[1].read_text()


# Bench start-up

def test_bench_without_signoff(tmp_path):
    print("the bench fails outside signoff")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["PYTHONPATH"] = str(ROOT)
    result = subprocess.run([sys.executable, "-m", "aucbidi.detector_bench"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, check=False)
    assert result.returncode == 1
    assert "not set: SIGNOFF_HEADER" in result.stderr


# Seed run

def test_seed_list(monkeypatch):
    print("seeds come from DETECTOR_SEEDS and the fixed list only")
    monkeypatch.delenv("DETECTOR_SEEDS", raising=False)
    assert bench.seeds_wanted() == ()
    monkeypatch.setenv("DETECTOR_SEEDS", "all")
    assert bench.seeds_wanted() == bench.SEEDS
    monkeypatch.setenv("DETECTOR_SEEDS", "2,5")
    assert bench.seeds_wanted() == (2, 5)
    for text in ("2;5", "99"):
        monkeypatch.setenv("DETECTOR_SEEDS", text)
        with pytest.raises(bench.DetectorError):
            bench.seeds_wanted()


def seed_figures(missed, margin, code):
    figures = {name: 0 for name in bench.WORST_HIGH}
    figures.update(missed_phases=missed, far_margin_mv=margin, echo_margin_mv=10.0, zero_code=code)
    return figures


def test_worst_seed_in_either_order():
    print("the worst seed is taken whichever comes first")
    one, two = seed_figures(0, 6.0, -3), seed_figures(2, -4.0, 5)
    for results in ([one, two], [two, one]):
        figures = bench.worst(results)
        assert figures["missed_phases"] == 2
        assert figures["far_margin_mv"] == -4.0
        assert (figures["zero_code_min"], figures["zero_code_max"]) == (-3, 5)
        assert figures["seeds"] == 2
