# Cross-die pairing tests

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from aucbidi import cross_die, fit, model_bench

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "tests/cases/model/tt_params.txt"
GRID = cross_die.GRID


def say(text):
    print(f"test_cross_die: {text}", flush=True)


def triangle(centre, half_width, peak=100.0):
    """Eye heights of a triangular eye at shifts -GRID..GRID, centre and half width in grid points."""
    shifts = np.arange(-GRID, GRID + 1)
    return peak * (1 - np.abs(shifts - centre) / half_width)


def eye_log(heights_by_lane, skip=None, extra=""):
    lines = ["tb_model: run bringup_prbs"]
    for direction in ("ab", "ba"):
        for index, heights in heights_by_lane.items():
            if (direction, index) == skip:
                continue
            lines.append(f"eye {direction} {index}:" + "".join(f" {value:.4f}" for value in heights))
    return "\n".join(lines) + "\n" + extra


# Open span of an eye

@pytest.mark.parametrize("centre", [3, -3, 0])
def test_span_of_a_triangle(centre):
    width, offset = cross_die.open_span(triangle(centre, 8))
    say(f"triangle at {centre}: width {width:.4f} UI, centre {offset:+.4f} UI")
    assert width == pytest.approx(1.0, abs=1e-9)
    assert offset == pytest.approx(centre / GRID, abs=1e-9)


def test_span_of_a_narrow_eye():
    width, offset = cross_die.open_span(triangle(-2, 4))
    assert width == pytest.approx(0.5, abs=1e-9)
    assert offset == pytest.approx(-0.125, abs=1e-9)


def test_span_interpolates_between_shifts():
    heights = np.full(2 * GRID + 1, -10.0)
    heights[GRID - 1:GRID + 2] = [10.0, 30.0, 10.0]
    width, offset = cross_die.open_span(heights)
    assert width == pytest.approx(3 / GRID, abs=1e-9)
    assert offset == pytest.approx(0.0, abs=1e-12)


def test_span_cut_at_the_sweep_ends():
    width, offset = cross_die.open_span(np.full(2 * GRID + 1, 5.0))
    assert width == pytest.approx(2.0)
    assert offset == pytest.approx(0.0)


@pytest.mark.parametrize("centre", [10, -10])
def test_span_closed_at_the_instants(centre):
    width, offset = cross_die.open_span(triangle(centre, 4))
    assert width == 0.0
    assert offset == pytest.approx(centre / GRID, abs=1e-9)


def test_span_closed_everywhere():
    width, offset = cross_die.open_span(np.full(2 * GRID + 1, -1.0))
    assert width == 0.0 and math.isnan(offset)


@pytest.mark.parametrize("heights", [np.ones(2 * GRID), [1.0, math.nan, 1.0], [[1.0, 2.0, 3.0]], ["a", "b", "c"],
                                     [1.0]])
def test_span_rejects_bad_heights(heights):
    with pytest.raises(cross_die.CrossError):
        cross_die.open_span(heights)


# Worst lane

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_eye_in_either_order(order):
    curves = [triangle(2, 8, peak=120.0), triangle(-4, 6, peak=80.0)]
    worst = cross_die.worst_eye({index: curves[pick] for index, pick in enumerate(order)})
    say(f"worst of two lanes: {worst}")
    assert worst["height_mv"] == pytest.approx(80.0 * (1 - 4 / 6))
    assert worst["width_ui"] == pytest.approx(12 / GRID)
    assert worst["offset_ui"] == pytest.approx(-4 / GRID)


def test_worst_eye_closed_lane_has_no_offset():
    worst = cross_die.worst_eye({0: triangle(0, 8), 1: np.full(2 * GRID + 1, -3.0)})
    assert worst["width_ui"] == 0.0 and math.isnan(worst["offset_ui"])
    assert worst["height_mv"] == pytest.approx(-3.0)


# Reading tb_model's eye lines

def test_read_eyes():
    lanes = {index: triangle(index - 4, 8) for index in range(8)}
    eyes = cross_die.read_eyes(eye_log(lanes), "log")
    assert sorted(eyes) == ["ab", "ba"]
    assert np.allclose(eyes["ba"][7], lanes[7], atol=1e-4)
    assert cross_die.worst_eye(eyes["ab"])["offset_ui"] == pytest.approx(-4 / GRID, abs=1e-6)


@pytest.mark.parametrize("case", ["missing lane", "short line", "not a number", "twice", "no eye"])
def test_read_eyes_rejects_a_garbled_log(case):
    lanes = {index: triangle(0, 8) for index in range(8)}
    text = {"missing lane": eye_log(lanes, skip=("ba", 3)),
            "short line": eye_log(lanes, extra="eye ab 9: 1.0 2.0\n"),
            "not a number": eye_log(lanes).replace(" 100.0000", " x", 1),
            "twice": eye_log(lanes, extra="eye ab 2:" + " 1.0" * (2 * GRID + 1) + "\n"),
            "no eye": "tb_model: run bringup_prbs\nbit_errors = 0\n"}[case]
    with pytest.raises(cross_die.CrossError):
        cross_die.read_eyes(text, "log")


# Cases outside the limits

def test_misses_name_errors_and_small_eyes():
    good = {"height_mv": 120.0, "width_ui": 0.8, "offset_ui": 0.0}
    small = {"height_mv": 42.0, "width_ui": 0.3, "offset_ui": -0.3}
    pairs = [{"a": "tt", "b": "tt", "ready": True, "errors_ab": 0, "errors_ba": 0, "ab": good, "ba": good},
             {"a": "ss_hot", "b": "ff_cold", "ready": True, "errors_ab": 0, "errors_ba": 3, "ab": good, "ba": small},
             {"a": "ff_cold", "b": "ss_hot", "ready": False, "calibration_us": 50.0}]
    runs = [{"corner": "ss_hot", "far": "ss_hot", "bit_errors": 0.0, "eye_height_mv": 85.0},
            {"corner": "ff_cold", "far": "ss_hot", "bit_errors": 2.0, "eye_height_mv": 30.0}]
    found = cross_die.misses(pairs, runs)
    say("misses: " + "; ".join(found))
    assert found == ["model ss_hot-ff_cold: 3 errors", "model ss_hot-ff_cold: eye ba 42.0 mV",
                     "model ff_cold-ss_hot: never ready", "lane ff_cold against ss_hot: 2 errors",
                     "lane ff_cold against ss_hot: eye 30.0 mV"]


# Run settings and inputs

def test_corner_settings_follow_the_corner_table():
    settings = cross_die.corner_settings("ff_cold")
    assert settings["SIGNOFF_VDD"] == "0.735" and settings["SIGNOFF_TEMP"] == "-40"
    assert settings["SIGNOFF_RSCALE"] == "0.85" and settings["SIGNOFF_PROCESS"] == "ff"


def test_corner_settings_unknown_corner():
    with pytest.raises(cross_die.CrossError, match="no corner 'nokit'"):
        cross_die.corner_settings("nokit")


def test_corner_settings_missing_table(tmp_path):
    with pytest.raises(cross_die.CrossError, match="cannot read"):
        cross_die.corner_settings("tt", tmp_path / "missing.toml")


def test_figures_of_a_run_must_all_be_there(tmp_path):
    log = tmp_path / "command.log"
    with pytest.raises(cross_die.CrossError, match="missing"):
        cross_die.figures_in(log, ("bit_errors",))
    log.write_text("lane: judging\nbit_errors = 2\neye_height_mv = 85.4\n")
    assert cross_die.figures_in(log, ("bit_errors",))["eye_height_mv"] == pytest.approx(85.4)
    with pytest.raises(cross_die.CrossError, match="eye_width_ui"):
        cross_die.figures_in(log, ("bit_errors", "eye_width_ui"))


def run_module(tmp_path, *arguments, path=None):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["PYTHONPATH"] = str(ROOT)
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([sys.executable, "-m", "aucbidi.cross_die", *arguments], cwd=tmp_path, env=environment,
                          capture_output=True, text=True, check=False)


def test_run_fails_without_signoff(tmp_path):
    result = run_module(tmp_path, "model", "--folder", str(tmp_path), path=str(tmp_path))
    assert result.returncode == 1
    assert "missing tool: signoff" in result.stderr


def test_far_lane_fails_outside_signoff(tmp_path):
    result = run_module(tmp_path, "far-lane", "--far-delay", "2.2e-12")
    assert result.returncode == 1
    assert "not set: SIGNOFF_HEADER" in result.stderr


def test_far_lane_needs_a_delay(tmp_path):
    result = run_module(tmp_path, "far-lane")
    assert result.returncode == 2


def test_far_lane_rejects_garbled_parameters(tmp_path):
    header, netlist, params = tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "params.txt"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    params.write_text("ui 1 6.25e-11\nbuffer_delay 2 1e-12\n")
    settings = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
                "SIGNOFF_CORNER": "tt"}
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(settings, PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "aucbidi.cross_die", "far-lane", "--far-delay", "2.2e-12",
                             "--params", str(params)], cwd=tmp_path, env=environment, capture_output=True, text=True,
                            check=False)
    assert result.returncode == 1
    assert "params.txt" in result.stderr


# The model testbench's eye

@pytest.fixture(scope="module")
def tb_model(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on PATH, so the model cannot be built")
    folder = tmp_path_factory.mktemp("tb_model")
    say("building tb_model with Verilator")
    return model_bench.build("tb_model", folder / "build"), folder


def late_params(folder, picoseconds):
    """The typical set with the buffer delay made later, so that the end samples that much later."""
    values = fit.read_params(PARAMS)
    lines = []
    for line in PARAMS.read_text().splitlines():
        if line.startswith("buffer_delay "):
            line = f"buffer_delay 1 {values['buffer_delay'][0] + picoseconds * 1e-12:.6e}"
        lines.append(line)
    path = folder / f"late_{picoseconds:g}ps.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def pair_eyes(executable, folder, name, params_b):
    plusargs = ["+run=bringup_prbs", f"+params={PARAMS}", f"+params_b={params_b}", "+seed=1"]
    figures, _ = model_bench.run(executable, name, plusargs, folder)
    assert figures["ready_a"] == 1 and figures["ready_b"] == 1
    eyes = cross_die.read_eyes((folder / name / "run.log").read_text(), name)
    for direction in ("ab", "ba"):
        middle = min(curve[GRID] for curve in eyes[direction].values())
        assert figures[f"eye_height_mv_{direction}"] == pytest.approx(middle, abs=1e-3)
    return {direction: cross_die.worst_eye(eyes[direction]) for direction in ("ab", "ba")}


def test_model_eye_moves_with_the_sampling_instant(tb_model):
    executable, folder = tb_model
    same = pair_eyes(executable, folder, "same", PARAMS)
    late = pair_eyes(executable, folder, "late", late_params(folder, 15.625))
    say(f"same corner: {same}")
    say(f"end B 15.625 ps late: {late}")

    # end B samples a quarter UI later, so the centre of the eye a to b moves a quarter UI earlier
    assert late["ab"]["offset_ui"] - same["ab"]["offset_ui"] == pytest.approx(-0.25, abs=0.05)
    assert late["ba"]["offset_ui"] == pytest.approx(same["ba"]["offset_ui"], abs=0.03)
    for eyes in (same, late):
        for direction in ("ab", "ba"):
            assert 100.0 < eyes[direction]["height_mv"] < 250.0
            assert 0.6 < eyes[direction]["width_ui"] < 1.2
