# Cross-die pairing runs

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from aucbidi import fit, lane, measure, model_bench

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/aucbidi.toml"
LIMITS = ROOT / "signoff/aucbidi.limits.toml"
CORNERS = lane.CORNERS
OPPOSITE = {"ss_hot": "ff_cold", "ff_cold": "ss_hot"}
GRID = fit.GRID
EYE_POINTS = 2 * GRID + 1
EYE_LIMIT_MV = 50.0
LANE_FIGURES = ("clock_buffer_delay_ps", "far_buffer_delay_ps", "bit_errors", "slicer_bit_errors", "bits_each_way",
                "eye_height_mv", "eye_width_ui", "sampling_offset_ui", "residual_echo_instants_mv",
                "cpu_seconds_per_bit")
EYE_LINE = re.compile(r"^eye (ab|ba) (\d+):((?:\s+\S+)+)\s*$")


class CrossError(RuntimeError):
    pass


def say(text):
    print(f"cross: {text}", flush=True)


# Eye against the sampling shift

def open_span(heights, step=1 / GRID):
    """Width and centre in UI of the open eye through shift 0, from heights at shifts -n..n steps.

    Edges are interpolated between shifts and cut at the ends of the sweep. The
    centre is positive when the eye centre lies later than the sampling
    instants. When shift 0 is closed the width is 0 and the centre is that of
    the widest open span, or NaN when the eye is closed at every shift.
    """
    try:
        heights = np.asarray(heights, dtype=float)
    except (TypeError, ValueError) as error:
        raise CrossError(f"eye heights are not numeric: {error}") from None
    if heights.ndim != 1 or heights.size < 3 or heights.size % 2 == 0:
        raise CrossError(f"eye heights need an odd count of 3 or more around shift 0, got shape {heights.shape}")
    if not np.all(np.isfinite(heights)):
        raise CrossError("eye heights hold a non-finite value")
    if not (math.isfinite(step) and step > 0):
        raise CrossError(f"shift step must be positive, got {step!r}")
    middle = heights.size // 2
    shifts = (np.arange(heights.size) - middle) * step
    opened = heights > 0

    def span(left, right):
        start, stop = shifts[left], shifts[right]
        if left > 0:
            start -= step * heights[left] / (heights[left] - heights[left - 1])
        if right < heights.size - 1:
            stop += step * heights[right] / (heights[right] - heights[right + 1])
        return start, stop

    def walk(index):
        left = right = index
        while left > 0 and opened[left - 1]:
            left -= 1
        while right < heights.size - 1 and opened[right + 1]:
            right += 1
        return span(left, right)

    if opened[middle]:
        start, stop = walk(middle)
        return stop - start, (start + stop) / 2

    # shift 0 is closed: report where the widest open span lies
    spans = [walk(index) for index in np.flatnonzero(opened)]
    if not spans:
        return 0.0, math.nan
    start, stop = max(spans, key=lambda edges: edges[1] - edges[0])
    return 0.0, (start + stop) / 2


def read_eyes(text, source):
    """Eye heights in mV against the shift, by direction and lane, from a tb_model bring-up log."""
    eyes = {"ab": {}, "ba": {}}
    for line in text.splitlines():
        if not line.startswith("eye "):
            continue
        match = EYE_LINE.match(line)
        if not match:
            raise CrossError(f"{source}: cannot read {line.strip()!r}")
        direction, lane_index = match[1], int(match[2])
        try:
            heights = np.array([float(value) for value in match[3].split()])
        except ValueError:
            raise CrossError(f"{source}: a value is not a number in {line.strip()!r}") from None
        if heights.size != EYE_POINTS or not np.all(np.isfinite(heights)):
            raise CrossError(f"{source}: eye {direction} {lane_index} has {heights.size} values, needs {EYE_POINTS} "
                             "finite ones")
        if lane_index in eyes[direction]:
            raise CrossError(f"{source}: eye {direction} {lane_index} given twice")
        eyes[direction][lane_index] = heights
    for direction, lanes in eyes.items():
        if sorted(lanes) != list(range(8)):
            raise CrossError(f"{source}: eye {direction} has lanes {sorted(lanes)}, needs 0 to 7")
    return eyes


def worst_eye(curves):
    """Smallest height at the instants, smallest width and the offset furthest from zero over the lanes."""
    if not curves:
        raise CrossError("no eye curves")
    heights, widths, offsets = [], [], []
    for heights_mv in curves.values():
        width, centre = open_span(heights_mv)
        heights.append(heights_mv[len(heights_mv) // 2])
        widths.append(width)
        offsets.append(centre)
    if any(math.isnan(offset) for offset in offsets):
        offset = math.nan
    else:
        offset = max(offsets, key=abs)
    return {"height_mv": min(heights), "width_ui": min(widths), "offset_ui": offset}


# Runs

def corner_settings(corner, limits=LIMITS):
    """Process, supply, temperature and parameters of a corner, as signoff gives them to a command."""
    try:
        table = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossError(f"cannot read the corners in {limits}: {error}") from None
    for entry in table.get("corner", []):
        if entry.get("name") == corner:
            settings = {"SIGNOFF_CORNER": corner, "SIGNOFF_PROCESS": str(entry["process"]),
                        "SIGNOFF_VDD": str(entry["vdd"]), "SIGNOFF_TEMP": str(entry["temp"])}
            for name, value in entry.get("params", {}).items():
                settings[f"SIGNOFF_{name.upper()}"] = str(value)
            return settings
    raise CrossError(f"{limits} has no corner {corner!r}")


def figures_in(path, needed):
    """The figures a finished run printed; every needed one must be there."""
    if not path.is_file():
        raise CrossError(f"missing {path}")
    found = lane.figures_of(path.read_text(errors="replace"))
    missing = [name for name in needed if name not in found]
    if missing:
        raise CrossError(f"{path} holds no {', '.join(missing)}")
    return found


def signoff_sim(bench, corner, out, needed, reuse=False):
    """One bench at one corner through signoff sim; returns its run folder and figures."""
    run = out / "spec" / bench / corner
    if reuse and (run / "command.log").is_file():
        try:
            found = figures_in(run / "command.log", needed)
            say(f"{bench} at {corner}: taking the finished run in {run}")
            return run, found
        except CrossError:
            pass
    if shutil.which("signoff") is None:
        raise CrossError("missing tool: signoff")
    out.parent.mkdir(parents=True, exist_ok=True)
    log = out.parent / f"{out.name}.log"
    say(f"{bench} at {corner}: signoff sim, log {log}")
    start = time.monotonic()
    with open(log, "w") as handle:
        result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out)],
                                cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise CrossError(f"signoff sim {bench} at {corner} exited {result.returncode}; see {log}")
    found = figures_in(run / "command.log", needed)
    say(f"{bench} at {corner}: done in {(time.monotonic() - start) / 60:.1f} min")
    return run, found


def in_parallel(jobs, calls):
    """Run (name, function, arguments) calls, jobs at a time; every failure is reported, then raised."""
    results, failures = {}, []
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        started = {name: pool.submit(function, *arguments) for name, function, arguments in calls}
        for name, job in started.items():
            try:
                results[name] = job.result()
            except (CrossError, model_bench.ModelError, fit.FitError, OSError) as error:
                say(f"{name}: failed: {error}")
                failures.append(name)
    if failures:
        raise CrossError(f"{len(failures)} failed: {', '.join(failures)}")
    return results


# Model at every pair of corners

def model_pair(executable, corner_a, corner_b, params, folder):
    name = f"{corner_a}-{corner_b}"
    plusargs = ["+run=bringup_prbs", f"+params={params[corner_a]}", f"+params_b={params[corner_b]}", "+seed=1"]
    figures, seconds = model_bench.run(executable, name, plusargs, folder)
    ready = all(model_bench.figure(figures, f"ready_{side}", name) == 1 for side in "ab")
    result = {"a": corner_a, "b": corner_b, "ready": ready, "seconds": seconds,
              "calibration_us": model_bench.figure(figures, "calibration_us", name)}
    if not ready:
        say(f"pair {name}: never ready")
        return result
    eyes = read_eyes((folder / name / "run.log").read_text(), folder / name / "run.log")
    for direction in ("ab", "ba"):
        result[f"errors_{direction}"] = int(model_bench.figure(figures, f"bit_errors_{direction}", name))
        result[f"bits_{direction}"] = int(model_bench.figure(figures, f"bits_{direction}", name))
        result[direction] = worst_eye(eyes[direction])
    say(f"pair {name}: {result['errors_ab']} and {result['errors_ba']} errors; eye a to b "
        f"{result['ab']['height_mv']:.1f} mV {result['ab']['width_ui']:.3f} UI, b to a "
        f"{result['ba']['height_mv']:.1f} mV {result['ba']['width_ui']:.3f} UI")
    return result


def run_model(folder, jobs, reuse):
    """Fit the model at every corner, then run both ends at every ordered pair of corners."""
    calls = [(f"model fit at {corner}", signoff_sim, ("model", corner, folder / f"model_{corner}",
                                                      ("calibration_us",), reuse)) for corner in CORNERS]
    runs = in_parallel(jobs, calls)
    params = {}
    for corner in CORNERS:
        path = runs[f"model fit at {corner}"][0] / "model/fit/params.txt"
        if not path.is_file():
            raise CrossError(f"the model run at {corner} left no {path}")
        params[corner] = path

    say("building tb_model")
    work = folder / "pairs"
    executable = model_bench.build("tb_model", work / "tb_model")
    pairs = [(corner_a, corner_b) for corner_a in CORNERS for corner_b in CORNERS]
    say(f"{len(pairs)} ordered pairs, bring-up and PRBS7 on eight bit-lanes both ways")
    return [model_pair(executable, corner_a, corner_b, params, work) for corner_a, corner_b in pairs]


# Transistor lane against a far end at the opposite corner

def far_lane(far_delay, params=None):
    """Run the lane bench under signoff's settings with the far end's buffer delay given."""
    corner, header, netlist, folder = lane.environment()
    if params is not None:
        # The lane bench fits the blocks again; the fit of the same corner's reference is taken
        # instead, which halves the run, because the fit depends only on the corner and the netlist.
        fit.read_params(params)
        say(f"model parameters from {params}")
        model_bench.measure_and_fit = lambda *arguments, **options: Path(params)
    say(f"lane at {corner}, far end's buffer delay {far_delay * 1e12:.2f} ps")
    lane.run_lane(corner, header, netlist, folder, far_delay=far_delay)


def lane_cross(corner, far_corner, far_delay, reference, folder, reuse, params=None):
    """The lane at a corner with the far end's delays from another, in its own folder."""
    run = folder / f"cross_{corner}"
    log = run / "command.log"
    if reuse and log.is_file():
        try:
            found = figures_in(log, LANE_FIGURES)
            say(f"lane at {corner} against {far_corner}: taking the finished run in {run}")
            return found
        except CrossError:
            pass
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    for name in ("header.spice", "cells.spice"):
        shutil.copy(reference / name, run / name)
    environment = os.environ | corner_settings(corner) | {
        "SIGNOFF_DIR": str(run), "SIGNOFF_HEADER": str(run / "header.spice"),
        "SIGNOFF_NETLIST": str(run / "cells.spice"), "OPENBLAS_NUM_THREADS": "1"}
    command = [sys.executable, "-m", "aucbidi.cross_die", "far-lane", "--far-delay", f"{far_delay:.6e}"]
    if params is not None:
        command += ["--params", str(params)]
    say(f"lane at {corner} against a far end at {far_corner} ({far_delay * 1e12:.2f} ps), log {log}")
    start = time.monotonic()
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=ROOT, env=environment, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise CrossError(f"lane at {corner} against {far_corner} exited {result.returncode}; see {log}")
    found = figures_in(log, LANE_FIGURES)
    say(f"lane at {corner} against {far_corner}: done in {(time.monotonic() - start) / 60:.1f} min")
    return found


def run_lanes(folder, jobs, reuse):
    """Same-corner references at the two extreme corners, then each against the other's far end."""
    calls = [(f"lane at {corner}", signoff_sim, ("lane", corner, folder / f"lane_{corner}", LANE_FIGURES, reuse))
             for corner in OPPOSITE]
    references = in_parallel(jobs, calls)
    params, delays = {}, {}
    for corner in OPPOSITE:
        params[corner] = references[f"lane at {corner}"][0] / "lane/model/fit/params.txt"
        delays[corner] = float(fit.read_params(params[corner])["buffer_delay"][0])
    calls = [(f"lane at {corner} against {far}", lane_cross,
              (corner, far, delays[far], references[f"lane at {corner}"][0], folder, reuse, params[corner]))
             for corner, far in OPPOSITE.items()]
    crosses = in_parallel(jobs, calls)
    results = []
    for corner, far in OPPOSITE.items():
        results.append({"corner": corner, "far": corner, **references[f"lane at {corner}"][1]})
        results.append({"corner": corner, "far": far, **crosses[f"lane at {corner} against {far}"]})
    return results


# Tables

def number(value, digits):
    return "no figure" if value is None or (isinstance(value, float) and math.isnan(value)) else f"{value:.{digits}f}"


def model_table(pairs):
    lines = ["| End A | End B | Reset to ready (us) | Errors A to B | Errors B to A | Bits each way | "
             "Eye A to B (mV) | Width A to B (UI) | Offset A to B (UI) | Eye B to A (mV) | Width B to A (UI) | "
             "Offset B to A (UI) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for pair in pairs:
        if not pair["ready"]:
            lines.append(f"| {pair['a']} | {pair['b']} | never ({number(pair['calibration_us'], 2)}) |"
                         + " |" * 9)
            continue
        cells = [pair["a"], pair["b"], number(pair["calibration_us"], 2), str(pair["errors_ab"]),
                 str(pair["errors_ba"]), f"{min(pair['bits_ab'], pair['bits_ba']):,}"]
        for direction in ("ab", "ba"):
            eye = pair[direction]
            cells += [number(eye["height_mv"], 1), number(eye["width_ui"], 3), number(eye["offset_ui"], 3)]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def lane_table(runs):
    rows = (("Far end's buffer delay (ps)", "far_buffer_delay_ps", 1),
            ("This end's `clock_buffer` delay (ps)", "clock_buffer_delay_ps", 1),
            ("PRBS7 bit errors, both directions", "bit_errors", 0),
            ("Errors at this end's slicers", "slicer_bit_errors", 0),
            ("Bits compared in each direction", "bits_each_way", 0),
            ("Eye height at the slicer input (mV)", "eye_height_mv", 1),
            ("Eye width (UI)", "eye_width_ui", 3),
            ("Sampling offset from the eye centre (UI)", "sampling_offset_ui", 3),
            ("Residual echo at this run's instants (mV)", "residual_echo_instants_mv", 1),
            ("CPU seconds per simulated bit", "cpu_seconds_per_bit", 2))
    header = "| Figure | " + " | ".join(f"{run['corner']}, far end {run['far']}" for run in runs) + " |"
    lines = [header, "|---|" + "---|" * len(runs)]
    for title, name, digits in rows:
        lines.append(f"| {title} | " + " | ".join(number(run.get(name), digits) for run in runs) + " |")
    return "\n".join(lines) + "\n"


def misses(pairs=(), runs=()):
    """Cases with errors, an eye under the specification's 50 mV or no ready."""
    found = []
    for pair in pairs:
        name = f"model {pair['a']}-{pair['b']}"
        if not pair["ready"]:
            found.append(f"{name}: never ready")
            continue
        if pair["errors_ab"] or pair["errors_ba"]:
            found.append(f"{name}: {pair['errors_ab'] + pair['errors_ba']} errors")
        for direction in ("ab", "ba"):
            if pair[direction]["height_mv"] < EYE_LIMIT_MV:
                found.append(f"{name}: eye {direction} {pair[direction]['height_mv']:.1f} mV")
    for run in runs:
        name = f"lane {run['corner']} against {run['far']}"
        if run["bit_errors"]:
            found.append(f"{name}: {int(run['bit_errors'])} errors")
        if run["eye_height_mv"] < EYE_LIMIT_MV:
            found.append(f"{name}: eye {run['eye_height_mv']:.1f} mV")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aucbidi.cross_die",
                                     description="Two dies at different corners: the model at every pair of corners "
                                                 "and the transistor lane against a far end at the opposite corner.")
    parser.add_argument("part", nargs="?", default="all", choices=("all", "model", "lane", "far-lane"))
    parser.add_argument("--folder", type=Path, default=ROOT / "build/crossdie")
    parser.add_argument("--jobs", type=int, default=1, help="signoff or lane runs at once (default 1)")
    parser.add_argument("--reuse", action="store_true", help="take finished runs already in the folder")
    parser.add_argument("--far-delay", type=float, help="far end's buffer delay in seconds (far-lane only)")
    parser.add_argument("--params", type=Path, help="model parameters fitted at the same corner (far-lane only)")
    arguments = parser.parse_args(argv)

    if arguments.part == "far-lane":
        if arguments.far_delay is None or not 0 < arguments.far_delay < lane.UI:
            parser.error("far-lane needs --far-delay between 0 and one UI")
        far_lane(arguments.far_delay, arguments.params)
        return 0

    model_bench.require_tools("signoff", "ngspice", "verilator")
    folder = arguments.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    pairs, runs = [], []
    if arguments.part in ("all", "model"):
        pairs = run_model(folder, arguments.jobs, arguments.reuse)
        text = ("Model, two ends with the logic, each fitted at its corner, seed 1, bring-up then PRBS7 on eight "
                "bit-lanes both ways. Eye over 1,016 bits a lane, worst lane.\n\n" + model_table(pairs))
        (folder / "cross_model.md").write_text(text)
        print(text, flush=True)
    if arguments.part in ("all", "lane"):
        runs = run_lanes(folder, arguments.jobs, arguments.reuse)
        text = ("Transistor lane, one bit-lane and the clock lane, against the far-end bench model with its "
                "launch and sampling delays from the corner named.\n\n" + lane_table(runs))
        (folder / "cross_lane.md").write_text(text)
        print(text, flush=True)
    found = misses(pairs, runs)
    say(f"{len(found)} cases with errors or an eye under {EYE_LIMIT_MV:g} mV" + "".join(f"\n  {case}" for case in found))
    say(f"tables in {folder}")
    return 0


def run(argv=None):
    try:
        sys.exit(main(argv))
    except (CrossError, lane.LaneError, model_bench.ModelError, fit.FitError, measure.MeasureError, KeyError,
            OSError) as error:
        print(f"cross: error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)


if __name__ == "__main__":
    run()
