# Real-number model: blocks and the agreement testbench against numpy

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from aucbidi import prbs

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "tests/cases/model/synthetic_params.txt"
UI = 62.5e-12
GRID = 16
STEP = UI / GRID
AGREE_BLOCKS = ("aucbidi_model_pkg", "driver", "line", "replica", "echo_tap", "sum_amp", "slicer",
                "clock_buffer", "deserialiser", "lane", "tb_agree")
TOLERANCE = 1e-4


def say(text):
    print(f"test_model_sv: {text}", flush=True)


def read_params(path):
    tables = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        name, count, *values = line.split()
        assert int(count) == len(values), f"{name}: count {count} but {len(values)} values"
        tables[name] = np.array([float(value) for value in values])
    return tables


def verilator_options():
    """Options from the model's file list, without the source files."""
    lines = (ROOT / "model/files.f").read_text().splitlines()
    return [line for line in lines if line.startswith("--") for line in line.split()]


@pytest.fixture(scope="session")
def agree(tmp_path_factory):
    """The agreement testbench, built once with Verilator."""
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on PATH, so the model cannot be built")
    folder = tmp_path_factory.mktemp("tb_agree")
    sources = [str(ROOT / "model" / f"{name}.sv") for name in AGREE_BLOCKS]
    command = ["verilator", "--binary", "--timing", "-j", "2", *verilator_options(), "--Mdir", str(folder),
               "--top-module", "tb_agree", "-o", "tb_agree", *sources]
    say("building tb_agree with Verilator")
    result = subprocess.run(command, capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    return folder / "tb_agree"


def run_agree(binary, *arguments, params=PARAMS, expect_ok=True):
    result = subprocess.run([str(binary), f"+params={params}", *arguments], capture_output=True, text=True,
                            check=False, timeout=120)
    output = result.stdout + result.stderr
    if expect_ok:
        assert result.returncode == 0, output
    return result.returncode, output


def figures(output):
    found = {}
    for line in output.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line)
        if match:
            found[match[1]] = float(match[2])
    return found


def read_levels(path):
    rows = np.loadtxt(path, comments="#", ndmin=2)
    assert rows.shape[1] == 5, f"{path} has {rows.shape[1]} columns"
    return rows


# Reference: the same tables, with scipy's first-order-hold pole and a direct step superposition

def slicer_step(tables, drive, gain=True):
    tau = 1 / (2 * np.pi * tables["sum_pole"][0])
    time = np.arange(drive.size) * STEP
    scale = tables["sum_gain"][0] if gain else 1.0
    _, output, _ = signal.lsim(([1.0], [tau, 1.0]), scale * drive, time, interp=True)
    return output


def replica_at(tables, code):
    codes = tables["replica_codes"].astype(int)
    below = max(index for index, value in enumerate(codes[:-1]) if value <= code)
    weight = (code - codes[below]) / (codes[below + 1] - codes[below])
    return (1 - weight) * tables[f"replica_step_{codes[below]}"] + weight * tables[f"replica_step_{codes[below + 1]}"]


def tap_term(tables, tap_code):
    """The tap's table is its contribution at the slicer input, so it takes no gain and no pole."""
    return tap_code * tables["tap_step"]


def step_value(step, points):
    points = np.asarray(points)
    return np.where(points < 0, 0.0, step[np.clip(points, 0, step.size - 1)])


def superpose(step, levels, edges, instants):
    """Sum of level changes times the step, every time in grid points."""
    changes = np.diff(np.concatenate([[0.0], levels]))
    return np.array([np.sum(changes * step_value(step, instant - edges)) for instant in instants])


def reference_levels(tables, instants, code=16, tap_code=0, far_start=143, far_phase=0, far_count=600):
    near_count = int(instants.max() // GRID) + 2
    near = prbs.prbs7(near_count, seed=0x7F) - 0.5
    far = prbs.prbs7(far_count, seed=0x1D) - 0.5
    replica = replica_at(tables, code)
    own = slicer_step(tables, tables["pad_step"]) - slicer_step(tables, replica) + tap_term(tables, tap_code)
    far_step = slicer_step(tables, tables["farend_step"])
    near_edges = GRID * np.arange(near_count)
    far_edges = GRID * (far_start + np.arange(far_count)) + far_phase
    return (superpose(own, near, near_edges, instants) + superpose(far_step, far, far_edges, instants)
            + tables["sum_offset"][0])


def reference_centre(tables):
    step = slicer_step(tables, tables["farend_step"])
    pulse = step - np.concatenate([np.zeros(GRID), step[:-GRID]])
    top = np.flatnonzero(pulse >= 0.98 * pulse.max())
    return int(np.floor(0.5 * (top[0] + top[-1]) + 0.5))


def instants_of(rows):
    return np.rint(rows[:, 0] * 1e-12 / STEP).astype(int)


# Tests

def test_reference_catches_a_wrong_pole(tmp_path):
    tables = read_params(PARAMS)
    doubled = dict(tables, sum_pole=2 * tables["sum_pole"])
    instants = GRID * np.arange(150, 200) + 36
    gap = np.abs(reference_levels(tables, instants) - reference_levels(doubled, instants)).max()
    assert gap > 20 * TOLERANCE, f"a doubled pole moves the reference by only {gap * 1e3:.3f} mV"


def test_sampling_instant_is_the_far_eye_centre(agree):
    tables = read_params(PARAMS)
    _, output = run_agree(agree, "+bits=20")
    match = re.search(r"sampling (\d+) grid points", output)
    assert match, output
    say(f"sampling {match[1]} grid points after the far edge")
    assert int(match[1]) == reference_centre(tables)


def test_slicer_input_matches_superposition(agree, tmp_path):
    tables = read_params(PARAMS)
    out = tmp_path / "levels.txt"
    run_agree(agree, "+far_phase=5", "+bits=200", f"+out={out}")
    rows = read_levels(out)
    assert rows.shape[0] == 208
    expected = reference_levels(tables, instants_of(rows), far_phase=5)
    error = np.abs(rows[:, 3] - expected).max()
    say(f"known pattern: {rows.shape[0]} instants, largest error {error * 1e6:.2f} uV")
    assert error < TOLERANCE
    assert np.all(rows[:, 2] == prbs.prbs7(rows.shape[0], seed=0x1D)), "expected far bits are not PRBS7 0x1D"


def test_code_halfway_between_measured_codes(agree, tmp_path):
    tables = read_params(PARAMS)
    levels = {}
    for code in (0, 8, 16):
        out = tmp_path / f"code{code}.txt"
        run_agree(agree, f"+code={code}", "+bits=100", f"+out={out}")
        levels[code] = read_levels(out)
    instants = instants_of(levels[8])
    expected = reference_levels(tables, instants, code=8)
    error = np.abs(levels[8][:, 3] - expected).max()
    say(f"code 8: largest error {error * 1e6:.2f} uV against the mean of codes 0 and 16")
    assert error < TOLERANCE
    assert np.allclose(levels[8][:, 3], 0.5 * (levels[0][:, 3] + levels[16][:, 3]), atol=TOLERANCE)
    assert np.abs(levels[8][:, 3] - levels[0][:, 3]).max() > 10 * TOLERANCE
    assert np.abs(levels[8][:, 3] - levels[16][:, 3]).max() > 10 * TOLERANCE


def test_tap_adds_its_table_per_code(agree, tmp_path):
    tables = read_params(PARAMS)
    levels = {}
    for tap_code in (0, 5):
        out = tmp_path / f"tap{tap_code}.txt"
        run_agree(agree, f"+tap_code={tap_code}", "+bits=150", f"+out={out}")
        levels[tap_code] = read_levels(out)
    instants = instants_of(levels[5])
    measured = levels[5][:, 3] - levels[0][:, 3]
    expected = reference_levels(tables, instants, tap_code=5) - reference_levels(tables, instants)
    error = np.abs(measured - expected).max()
    say(f"tap 5: largest error {error * 1e6:.2f} uV, tap term up to {np.abs(expected).max() * 1e3:.2f} mV")
    assert error < TOLERANCE
    assert np.abs(measured + expected).max() > 20 * TOLERANCE, "a tap of the opposite sign would pass"

    # a tap one UI early or late gives another term at these instants
    for shift in (-GRID, GRID):
        moved = dict(tables, tap_step=np.roll(tables["tap_step"], shift))
        wrong = reference_levels(moved, instants, tap_code=5) - reference_levels(moved, instants)
        assert np.abs(measured - wrong).max() > 20 * TOLERANCE, f"a tap moved by {shift} grid points would pass"


def test_eye_height_on_a_known_case(agree, tmp_path):
    tables = read_params(PARAMS)
    out = tmp_path / "eye.txt"
    _, output = run_agree(agree, "+far_start=150", "+far_phase=9", "+bits=254", "+skip=8", "+code=20",
                          f"+out={out}")
    found = figures(output)
    rows = read_levels(out)
    levels = reference_levels(tables, instants_of(rows), code=20, far_start=150, far_phase=9)
    window = rows[:, 1] >= 8
    bits = rows[window, 2]
    height = levels[window][bits == 1].min() - levels[window][bits == 0].max()
    say(f"eye height {found['eye_height_mv']:.3f} mV, numpy {height * 1e3:.3f} mV")
    assert found["bits"] == 254
    assert abs(found["eye_height_mv"] - height * 1e3) < 0.1
    assert found["bit_errors"] == 0


def test_alignment_sweep_finds_the_worst_case(agree):
    tables = read_params(PARAMS)
    _, output = run_agree(agree, "+sweep")
    found = figures(output)

    # steady-state levels of every far bit for every alignment and phase, streams repeating from far back
    centre = reference_centre(tables)
    own = slicer_step(tables, tables["pad_step"]) - slicer_step(tables, replica_at(tables, 16))
    far_step = slicer_step(tables, tables["farend_step"])
    near = prbs.prbs7(127, seed=0x7F) - 0.5
    far = prbs.prbs7(127, seed=0x1D) - 0.5
    span = np.arange(-3 * 127, 127 + 8)
    far_levels = superpose(far_step, far[span % 127], GRID * span, GRID * np.arange(127) + centre)
    heights = np.empty((127, GRID))
    for phase in range(GRID):
        own_levels = superpose(own, near[span % 127], GRID * span, GRID * np.arange(127) + phase + centre)
        for alignment in range(127):
            level = np.roll(own_levels, -alignment) + far_levels + tables["sum_offset"][0]
            heights[alignment, phase] = level[far > 0].min() - level[far < 0].max()
    worst = np.unravel_index(np.argmin(heights), heights.shape)
    say(f"sweep: worst alignment {found['worst_alignment']:.0f} phase {found['worst_phase']:.0f} "
        f"at {found['worst_eye_height_mv']:.3f} mV, numpy {worst[0]} {worst[1]} at {heights[worst] * 1e3:.3f} mV")
    assert (found["worst_alignment"], found["worst_phase"]) == worst
    assert abs(found["worst_eye_height_mv"] - heights[worst] * 1e3) < 0.1
    assert abs(found["best_eye_height_mv"] - heights.max() * 1e3) < 0.1


# Build levels

def test_short_run_build_prints_the_same_sweep(agree, tmp_path):
    from aucbidi import model_bench
    say("building tb_agree at -O0 as the lane bench does")
    quick = model_bench.build("tb_agree", tmp_path / "tb_agree", jobs=1, optimise=False)
    build_log = (tmp_path / "tb_agree" / "build.log").read_text()
    assert " -O0 " in build_log and " -Os " not in build_log
    for arguments in (["+sweep"], ["+code=13", "+tap_code=-2", "+far_start=163", "+far_phase=4",
                                   "+far_rotation=91", "+bits=280"]):
        _, fast_output = run_agree(agree, *arguments)
        _, quick_output = run_agree(quick, *arguments)
        fast, found = figures(fast_output), figures(quick_output)
        say(f"{' '.join(arguments)}: {len(found)} figures at -O0, {len(fast)} at -Os")
        assert found and found == fast


def test_build_options_by_level(tmp_path, monkeypatch):
    from aucbidi import model_bench
    commands = []

    def fake_run(command, **options):
        commands.append(command)
        executable = Path(command[command.index("--Mdir") + 1]) / command[command.index("-o") + 1]
        executable.parent.mkdir(parents=True, exist_ok=True)
        executable.write_text("")
        return subprocess.CompletedProcess(command, 0, stdout="")

    monkeypatch.setattr(model_bench.subprocess, "run", fake_run)
    model_bench.build("tb_agree", tmp_path / "fast")
    model_bench.build("tb_agree", tmp_path / "quick", optimise=False)
    assert "-MAKEFLAGS" not in commands[0]
    assert commands[1][commands[1].index("-MAKEFLAGS") + 1] == "OPT_FAST=-O0 OPT_GLOBAL=-O0"


def reference_echo(tables, code, tap_code, late_only):
    """Worst own-data echo over every sub-phase for periodic PRBS7, offset excluded."""
    replica = replica_at(tables, code)
    pad = slicer_step(tables, tables["pad_step"])
    replica_step = slicer_step(tables, replica)
    if late_only:
        echo = pad - replica_step
        start = 24
        echo = np.where(np.arange(echo.size) <= start, 0.0, echo - echo[start])
    else:
        echo = pad - replica_step + tap_term(tables, tap_code)
    near = prbs.prbs7(127, seed=0x7F) - 0.5
    span = np.arange(-3 * 127, 127 + 8)
    instants = (GRID * np.arange(127)[:, None] + np.arange(GRID)[None, :]).reshape(-1)
    return np.abs(superpose(echo, near[span % 127], GRID * span, instants)).max()


@pytest.mark.parametrize("code, tap_code", [(16, 0), (0, 0), (31, -6), (8, 5)])
def test_worst_echo_over_every_phase(agree, code, tap_code):
    tables = read_params(PARAMS)
    _, output = run_agree(agree, "+echo", f"+code={code}", f"+tap_code={tap_code}")
    found = figures(output)
    echo = reference_echo(tables, code, tap_code, late_only=False)
    late = reference_echo(tables, code, tap_code, late_only=True)
    say(f"code {code} tap {tap_code}: echo {found['echo_mv']:.3f} mV (numpy {echo * 1e3:.3f}), "
        f"after 1.5 UI {found['echo_far_pad_mv']:.3f} mV (numpy {late * 1e3:.3f})")
    assert abs(found["echo_mv"] - echo * 1e3) < 0.1
    assert abs(found["echo_far_pad_mv"] - late * 1e3) < 0.1
    assert found["echo_mv"] > 0.5


def test_far_pad_term_holds_a_late_reflection(agree, tmp_path):
    tables = read_params(PARAMS)
    time = np.arange(640) * STEP
    dip = np.where((time >= 140e-12) & (time < 170e-12), -0.02, 0.0)
    tables["pad_step"] = tables["pad_step"] + dip
    row = "pad_step 640 " + " ".join(f"{value:.9g}" for value in tables["pad_step"])
    path = tmp_path / "reflection.txt"
    path.write_text(re.sub(r"^pad_step 640 .*$", row, PARAMS.read_text(), flags=re.MULTILINE))
    _, output = run_agree(agree, "+echo", params=path)
    found = figures(output)
    late = reference_echo(tables, 16, 0, late_only=True)
    say(f"reflection of 20 mV at 2.24 UI: after 1.5 UI {found['echo_far_pad_mv']:.3f} mV (numpy {late * 1e3:.3f})")
    assert abs(found["echo_far_pad_mv"] - late * 1e3) < 0.1
    assert late > 0.005


# Broken parameter files must stop the run

def broken(tmp_path, name, edit):
    text = edit(PARAMS.read_text())
    path = tmp_path / f"{name}.txt"
    path.write_text(text)
    return path


@pytest.mark.parametrize("case, edit, message", [
    ("garbled", lambda text: text.replace("sum_gain 1 1", "sum_gain 1 1x0"), "bad value"),
    ("short", lambda text: re.sub(r"(pad_step 640 .*) \S+\n", r"\1\n", text), "says 640 values but has 639"),
    ("long", lambda text: text.replace("sum_pole 1 2e+10", "sum_pole 1 2e+10 5"), "says 1 values but has 2"),
    ("missing", lambda text: re.sub(r"tap_step .*\n", "", text), "has no tap_step"),
    ("no_mute", lambda text: re.sub(r"^mute_symbol .*\n", "", text, flags=re.M), "has no mute_symbol"),
    ("tap_scalar", lambda text: re.sub(r"tap_step 640 .*\n", "tap_step 1 0.002\n", text), "tap_step needs 640"),
    ("unknown", lambda text: text + "sum_poles 1 5\n", "unknown name sum_poles"),
    ("twice", lambda text: text + "skew 1 5e-12\n", "skew given twice"),
    ("grid", lambda text: text.replace("grid 1 16", "grid 1 32"), "grid 32"),
    ("replica", lambda text: re.sub(r"replica_step_31 .*\n", "", text), "has no replica_step_31"),
])
def test_bad_parameter_file_fails(agree, tmp_path, case, edit, message):
    path = broken(tmp_path, case, edit)
    assert path.read_text() != PARAMS.read_text(), f"the {case} edit changed nothing"
    code, output = run_agree(agree, "+bits=20", params=path, expect_ok=False)
    say(f"{case}: exit {code}")
    assert code != 0
    assert message in output, output


def test_missing_parameter_file_fails(agree, tmp_path):
    code, output = run_agree(agree, "+bits=20", params=tmp_path / "nothing.txt", expect_ok=False)
    assert code != 0
    assert "cannot open" in output


def test_no_parameter_argument_fails(agree):
    result = subprocess.run([str(agree)], capture_output=True, text=True, check=False, timeout=60)
    assert result.returncode != 0
    assert "+params=PATH is required" in result.stdout + result.stderr
