# Model parameter fit

import argparse
import math
import os
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar
from scipy.signal import lfilter

from aucbidi import lane, measure

ROOT = Path(__file__).resolve().parent.parent
UI = lane.UI
GRID = 16
STEP = UI / GRID
POINTS = 640
REPLICA_CODES = (0, 8, 16, 24, 31)

# Trim codes of the threshold deck, one unit each
THRESHOLD_GROUPS = ((-31, -16, -8, 0, 8, 16, 31),)
FAR_LOW = 0.24
FAR_HIGH = 0.46

# Tap bench: codes of the two copies that give the step, the rising edge's search
# start, and the span after the edge that the tap's pulse must have left by
TAP_CODES = (-16, 15)
TAP_EDGE_AFTER = 1.4e-9
TAP_STOP = 3.7e-9
TAP_SPAN = 12 * GRID

# Block benches for the clock delays, cut after the delays at a 1 ps step, which
# moved them by 0.02 ps at tt
BUFFER_RUN = {"max_step": 1e-12, "stop": 2.2e-9}
MUX_RUN = {"max_step": 1e-12, "stop": 0.9e-9}

# Threshold voltage mismatch, 25 mV for one fin over the root of the fin count
MISMATCH_ONE_FIN = 25e-3

# Launch deck timing, seconds
# One run takes every replica code. The first own edge, at the middle code, gives
# the pad steps. The replica then takes each other code and settles, and the next
# own edge gives its step. The far source steps last, with the own driver at zero.
# Each table is held at its last level after its window, which leaves it within
# about 0.2 mV of a 2.5 ns window at tt.
UNMUTE = 1.5e-9
OWN_UP = 3.0e-9
FIRST_CODE = 16
PAD_WINDOW = 1.75e-9
REPLICA_WINDOW = 0.6e-9
CODE_SETTLE = 0.7e-9
FAR_GAP = 1.75e-9
NEVER = 20e-9
HELD = 16

# Threshold deck timing and pad ramps, seconds and differential volts
# The coarse ramp finds a threshold late by up to 16 mV at the extreme trim codes,
# where the slicer keeps its last decision, so the fine ramp starts further
# before the coarse threshold than it ends after it, at about 1 mV a decision.
# A fine threshold within the guard of either end of its ramp moves the ramp and
# runs the fine deck again, and is an error after the last retry.
RISE_START = 0.6e-9
RISE_STOP = 3.0e-9
FALL_START = 3.4e-9
FALL_STOP = 5.8e-9
THRESHOLD_STOP = 5.9e-9
COARSE_SPAN = 0.3
FINE_BEFORE = 0.030
FINE_AFTER = 0.010
FINE_GUARD = 0.002
FINE_MOVE = 0.030
FINE_RETRIES = 2

# Order of the parameter file
SCALARS = ("sum_gain", "sum_pole", "sum_offset")
INTEGERS = ("grid", "replica_codes", "trim_codes")
NEEDED_CODES = (-16, 0, 16)
TRAILING = ("offset_sigma", "buffer_delay", "copy_delay", "skew", "tap_step")


# ngspice CPU seconds by run folder
CPU_SECONDS = {}
CPU_LOCK = threading.Lock()


class FitError(RuntimeError):
    pass


def say(text):
    print(f"fit: {text}", flush=True)


# Deck text

def set_params(text, values, error=None):
    """Set .param values of a deck by name, each exactly once; error is the caller's exception class."""
    error = error or FitError
    for name, value in values.items():
        pattern = re.compile(rf"^(\.param\b[^\n]*?\s){re.escape(name)}=\S+", re.M)
        found = len(pattern.findall(text))
        if found != 1:
            raise error(f"deck parameter {name} found {found} times, expected once")
        text = pattern.sub(lambda match: f"{match[1]}{name}={value:.6g}", text)
    return text


def deck_text(template, header, netlist, values):
    """A deck of benches/ with this corner's header and cells, and its parameters set."""
    path = ROOT / template
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}") from None
    text = [lines[0], f".include {header}", f".include {netlist}"]
    text += [line.replace("$ROOT", str(ROOT)) for line in lines[1:]]
    return set_params("\n".join(text) + "\n", values)


def run_spice(folder, name, text, marker=True):
    """Run one ngspice deck as the lane bench does, and count its CPU time."""
    folder = Path(folder)
    key = folder.name if folder.parent.name == "fit" else f"{folder.parent.name}/{folder.name}"

    def count(seconds):
        with CPU_LOCK:
            CPU_SECONDS[key] = CPU_SECONDS.get(key, 0.0) + seconds

    try:
        return lane.run_spice(folder, name, text, marker, cpu=count)
    except lane.LaneError as error:
        raise FitError(str(error)) from None


def run_deck(folder, name, template, header, netlist, values, stop):
    """Run a deck in its own folder and read its waveforms, which must reach stop."""
    run_spice(folder, name, deck_text(template, header, netlist, values))
    data = measure.read_wrdata(folder / f"{name}.txt")
    if data["time"][-1] < stop - 2e-12:
        raise FitError(f"{folder / name} stopped at {data['time'][-1]:.4e} s before {stop:.4e} s")
    return data


# Waveform measurements

def edge_time(time, values, level, after, direction):
    """First crossing of level after a time."""
    found = measure.crossings(time, values, level, direction)
    found = found[found > after]
    if found.size == 0:
        raise FitError(f"no {direction} crossing of {level:g} after {after:.4e} s")
    return float(found[0])


def step_table(time, values, edge, points=POINTS, step=STEP, settle=(300e-12, 50e-12)):
    """Response at edge + n * step, less the mean level before the edge."""
    before = np.linspace(edge - settle[0], edge - settle[1], 64)
    level = measure.sample(time, values, before).mean()
    instants = edge + step * np.arange(points)
    return measure.sample(time, values, instants) - level


def half_crossing(table):
    """Fractional index where a step table first reaches half its final value."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 1 or table.size < 80 or not np.all(np.isfinite(table)):
        raise FitError("a step table must be a finite row of at least 80 points")
    final = table[-40:].mean()
    if final <= 0:
        raise FitError(f"step table settles at {final:.4g} V, not a rising step")
    above = np.flatnonzero(table >= final / 2)
    if above.size == 0 or above[0] == 0:
        raise FitError("step table has no rising half crossing")
    index = above[0]
    low, high = table[index - 1], table[index]
    return index - 1 + (final / 2 - low) / (high - low)


def round_trip(pad_step, through_step):
    """Grid points from the near pad's edge to the return of its far reflection."""
    near = half_crossing(pad_step)
    far = half_crossing(through_step)
    if far <= near:
        raise FitError(f"far pad edge at {far:.1f} points is not after the near pad's at {near:.1f}")
    return int(round(2 * (far - near)))


# Summing amplifier fit

def lowpass(values, step, pole):
    """Single pole with unit gain, exact for a linear interpolation of the samples from rest."""
    omega = 2 * math.pi * pole
    decay = math.exp(-omega * step)
    carry = (1 - decay) / (omega * step)
    return lfilter([1 - carry, carry - decay], [1, -decay], values)


def fit_summing(runs, step, bounds=(1e9, 500e9)):
    """Gain, replica weight and pole of out = gain * pole(pad - weight * replica) + constant.

    Each run is (pad, replica, out) on a uniform grid of step, starting at rest.
    Gain and weight are solved by least squares at each pole, and the pole by a
    bounded search; a pole on a bound leaves the fit undecided.
    """
    if not runs:
        raise FitError("the summing fit needs at least one run")
    prepared = []
    for pad, replica, out in runs:
        pad, replica, out = (np.asarray(item, dtype=float) for item in (pad, replica, out))
        if not (pad.shape == replica.shape == out.shape) or pad.ndim != 1 or pad.size < 16:
            raise FitError("summing fit runs need three rows of equal length, 16 or more")
        if not all(np.all(np.isfinite(item)) for item in (pad, replica, out)):
            raise FitError("summing fit run holds a non-finite value")
        prepared.append((pad - pad[0], replica - replica[0], out))

    def solve(pole):
        columns, targets = [], []
        for index, (pad, replica, out) in enumerate(prepared):
            constant = np.zeros((pad.size, len(prepared)))
            constant[:, index] = 1
            columns.append(np.column_stack([lowpass(pad, step, pole), lowpass(replica, step, pole),
                                            constant]))
            targets.append(out)
        matrix, target = np.vstack(columns), np.concatenate(targets)
        solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
        residual = target - matrix @ solution
        return solution, float(np.sqrt(np.mean(residual ** 2)))

    low, high = (math.log10(bound) for bound in bounds)
    found = minimize_scalar(lambda exponent: solve(10 ** exponent)[1], bounds=(low, high),
                            method="bounded", options={"xatol": 1e-4})
    if not found.success or min(found.x - low, high - found.x) < 0.01:
        raise FitError(f"summing pole undecided: search ended at {10 ** found.x:.4g} Hz")
    pole = 10 ** found.x
    solution, rms = solve(pole)
    gain = solution[0]
    if gain <= 0:
        raise FitError(f"summing gain fitted as {gain:.4g}, not positive")
    return dict(gain=float(gain), weight=float(-solution[1] / gain), pole=float(pole), rms=rms,
                constants=[float(value) for value in solution[2:]])


# Slicer threshold

def threshold_from_ramp(inputs, decisions):
    """Input at which the decisions turn from 0 to 1, with the count that disagrees.

    The decisions are sorted by their input, and the threshold is placed between
    the last of as many inputs as there are zeros and the next, so a few
    decisions that chatter near the threshold do not move it far.
    """
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions)
    if inputs.ndim != 1 or inputs.shape != decisions.shape or inputs.size < 4:
        raise FitError("a ramp needs four or more inputs with one decision each")
    if not np.all(np.isfinite(inputs)) or not np.all((decisions == 0) | (decisions == 1)):
        raise FitError("ramp inputs must be finite and decisions 0 or 1")
    order = np.argsort(inputs, kind="stable")
    ordered = inputs[order]
    zeros = int(np.count_nonzero(decisions == 0))
    if zeros == 0 or zeros == inputs.size:
        state = "one" if zeros == 0 else "zero"
        raise FitError(f"every decision is {state} from {ordered[0] * 1e3:.1f} to "
                       f"{ordered[-1] * 1e3:.1f} mV")
    threshold = 0.5 * (ordered[zeros - 1] + ordered[zeros])
    disagree = int(np.count_nonzero((inputs > threshold).astype(int) != decisions))
    return float(threshold), disagree


def pwl_value(points, instants):
    points = np.asarray(points, dtype=float)
    return np.interp(instants, points[:, 0], points[:, 1])


def ramp_points(rise_low, rise_high, fall_high, fall_low):
    """Pad source corners of a threshold unit, as threshold.sp draws them."""
    return [(0, -COARSE_SPAN), (RISE_START - 100e-12, -COARSE_SPAN), (RISE_START - 50e-12, rise_low),
            (RISE_START, rise_low), (RISE_STOP, rise_high), (RISE_STOP + 50e-12, COARSE_SPAN),
            (FALL_START - 100e-12, COARSE_SPAN), (FALL_START - 50e-12, fall_high), (FALL_START, fall_high),
            (FALL_STOP, fall_low)]


def threshold_values(windows):
    values = {"reset_low": -COARSE_SPAN, "reset_high": COARSE_SPAN, "rise_start": RISE_START,
              "rise_stop": RISE_STOP, "fall_start": FALL_START, "fall_stop": FALL_STOP, "stop": THRESHOLD_STOP}
    for unit, (code, (rise_low, rise_high, fall_high, fall_low)) in enumerate(windows):
        values.update({f"code_{unit}": code, f"rise_low_{unit}": rise_low,
                       f"rise_high_{unit}": rise_high, f"fall_high_{unit}": fall_high,
                       f"fall_low_{unit}": fall_low})
    return values


def read_thresholds(data, windows, vdd):
    """Rise and fall thresholds of each unit, at the slicer input and at the pad source."""
    time = data["time"]
    period = 2 * UI
    edges = [measure.crossings(time, data[name], vdd / 2, "rise") for name in ("v(clk0)", "v(clkb0)")]
    found = []
    for unit, (code, window) in enumerate(windows):
        summed = data[f"v(xu{unit}.sump)"] - data[f"v(xu{unit}.sumn)"]
        result = {"code": code}
        for direction, start, stop in (("rise", RISE_START, RISE_STOP),
                                       ("fall", FALL_START, FALL_STOP - period)):
            inputs, sources, decisions = [], [], []
            for slicer, rising in zip("ab", edges):
                instants = rising[(rising > start) & (rising < stop)]
                inputs.append(measure.sample(time, summed, instants - 4e-12))
                sources.append(pwl_value(ramp_points(*window), instants))
                latched = measure.sample(time, data[f"v(xu{unit}.q{slicer})"], instants + period - 5e-12)
                decisions.append(measure.decide(latched, vdd / 2))
            inputs, sources, decisions = (np.concatenate(item) for item in (inputs, sources, decisions))
            try:
                result[direction], result[direction + "_disagree"] = threshold_from_ramp(inputs, decisions)
                result[direction + "_source"], _ = threshold_from_ramp(sources, decisions)
            except FitError as error:
                result[direction + "_error"] = str(error)
        found.append(result)
    return found


def measure_thresholds(folder, header, netlist, vdd, codes):
    """Slicer thresholds at the trim codes: a coarse ramp each way, then a fine one.

    A direction whose coarse ramp finds no threshold keeps its coarse window and
    its error, so the result states what was reached. A fine threshold at an end
    of its ramp moves that ramp by FINE_MOVE and runs the fine deck again, up to
    FINE_RETRIES times.
    """
    coarse = [(code, (-COARSE_SPAN, COARSE_SPAN, COARSE_SPAN, -COARSE_SPAN)) for code in codes]
    data = run_deck(folder / "coarse", "threshold", "benches/fit/threshold.sp", header, netlist,
                    threshold_values(coarse), THRESHOLD_STOP)
    first = read_thresholds(data, coarse, vdd)

    fine = []
    for result in first:
        window = [-COARSE_SPAN, COARSE_SPAN, COARSE_SPAN, -COARSE_SPAN]
        if "rise_source" in result:
            rise = result["rise_source"]
            window[:2] = [rise - FINE_BEFORE, rise + FINE_AFTER]
        if "fall_source" in result:
            fall = result["fall_source"]
            window[2:] = [fall + FINE_BEFORE, fall - FINE_AFTER]
        fine.append((result["code"], tuple(window)))

    # fine ramps, moved while a threshold sits at an end of its ramp
    for attempt in range(FINE_RETRIES + 1):
        name = "fine" if attempt == 0 else f"fine{attempt + 1}"
        data = run_deck(folder / name, "threshold", "benches/fit/threshold.sp", header, netlist,
                        threshold_values(fine), THRESHOLD_STOP)
        second = [edge_errors(result, window) for result, (_, window) in zip(read_thresholds(data, fine, vdd), fine)]
        moved = [moved_window(result, window, coarse_result) for result, (_, window), coarse_result
                 in zip(second, fine, first)]
        if all(window is None for window in moved) or attempt == FINE_RETRIES:
            break
        say(f"fine threshold at an end of its ramp at trim code "
            + ", ".join(f"{code:+d}" for (code, _), window in zip(fine, moved) if window is not None)
            + "; moving those ramps")
        fine = [(code, window if new is None else new) for (code, window), new in zip(fine, moved)]

    for coarse_result, fine_result in zip(first, second):
        for direction in ("rise", "fall"):
            if direction + "_error" in coarse_result:
                fine_result[direction + "_error"] = coarse_result[direction + "_error"]
                fine_result.pop(direction, None)
            elif direction + "_error" in fine_result:
                fine_result[direction + "_error"] = "fine ramp: " + fine_result[direction + "_error"]
    return second


def moved_window(result, window, coarse_result, move=None):
    """The fine window moved towards a threshold that its ramp missed or found at an end, or None.

    A ramp of only zeros lies below the threshold and one of only ones above it.
    """
    move = FINE_MOVE if move is None else move
    window = list(window)
    changed = False
    for direction, index, sign in (("rise", 0, 1), ("fall", 2, -1)):
        error = result.get(direction + "_error", "")
        if direction + "_error" in coarse_result or not error:
            continue
        start, stop = window[index:index + 2]
        found = result.get(direction + "_source")
        if "every decision is zero" in error:
            shift = move
        elif "every decision is one" in error:
            shift = -move
        elif "end of the ramp" in error and found is not None:
            shift = -sign * move if abs(found - start) < abs(found - stop) else sign * move
        else:
            continue
        window[index:index + 2] = [start + shift, stop + shift]
        changed = True
    return tuple(window) if changed else None


def edge_errors(result, window, guard=FINE_GUARD):
    """Turn a threshold that lies at either end of its ramp into an error, because the ramp may have missed it.

    The threshold found is kept at the pad source, so that a ramp can be moved towards it.
    """
    for direction, (start, stop) in (("rise", window[:2]), ("fall", window[2:])):
        found = result.get(direction + "_source")
        if found is not None and min(abs(found - start), abs(found - stop)) < guard:
            result[direction + "_error"] = (f"threshold at {found * 1e3:.1f} mV on the pad lies at an end of the ramp "
                                            f"from {start * 1e3:.1f} to {stop * 1e3:.1f} mV")
            result.pop(direction, None)
    return result


def complete(result):
    return "rise_error" not in result and "fall_error" not in result


def merge_thresholds(groups, agree=1e-3):
    """One result a code, in code order; a code found in two groups must agree within agree volts."""
    merged = {}
    for group in groups:
        for result in group:
            code = result["code"]
            if code in merged and complete(merged[code]) and complete(result):
                for direction in ("rise", "fall"):
                    if abs(merged[code][direction] - result[direction]) > agree:
                        raise FitError(f"slicer code {code:+d} reads {merged[code][direction] * 1e3:.2f} and "
                                       f"{result[direction] * 1e3:.2f} mV ({direction}) in two decks")
            if code not in merged or (complete(result) and not complete(merged[code])):
                merged[code] = result
    return [merged[code] for code in sorted(merged)]


def describe_threshold(result):
    parts = []
    for direction, history in (("rise", "after zeros"), ("fall", "after ones")):
        if direction in result:
            parts.append(f"{result[direction] * 1e3:.2f} mV {history}")
        else:
            parts.append(f"none {history} ({result[direction + '_error']})")
    return f"slicer code {result['code']:+d}: " + ", ".join(parts)


def check_thresholds(thresholds, needed=NEEDED_CODES):
    """The codes with a threshold each way, and those without one.

    A code beyond the trim loops' working range may find no threshold within
    the ramp, and is then left out of the table. The fit fails, stating the
    range reached, when a code the loops need has none.
    """
    kept = [result for result in thresholds if complete(result)]
    missing = [result["code"] for result in thresholds if not complete(result)]
    lacking = [code for code in needed if code not in {result["code"] for result in kept}]
    if lacking:
        found = [result[direction] for result in thresholds for direction in ("rise", "fall")
                 if direction in result]
        reached = (f"thresholds found span {min(found) * 1e3:.1f} to {max(found) * 1e3:.1f} mV"
                   if found else "no threshold found")
        raise FitError(f"slicer threshold missing at trim code {', '.join(f'{code:+d}' for code in lacking)} "
                       f"within a pad ramp of +-{COARSE_SPAN * 1e3:.0f} mV; {reached}")
    return kept, missing


# Input pair mismatch

def pair_fins(netlist_text, cell, gates=None, drains=None):
    """Fins of each device of a differential pair in a cell of the netlist.

    The pair is found by its gates (the cell's input pins) or by its drains (its
    output pins), and both devices must have the same fin count.
    """
    match = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not match:
        raise FitError(f"cell {cell} is not in the netlist")
    body = re.sub(r"\n\+", " ", match[0])
    fins = []
    for line in body.splitlines():
        fields = line.split()
        if not fields or fields[0][0].upper() not in "MN" or len(fields) < 6:
            continue
        drain, gate = fields[1], fields[2]
        if (gates and gate in gates) or (drains and drain in drains and gate not in ("vdd", "vss")):
            sizes = dict(re.findall(r"\b(nfin|nf)=(\d+)\b", line))
            if "nfin" not in sizes:
                raise FitError(f"{cell} device {fields[0]} has no nfin")
            fins.append(int(sizes["nfin"]) * int(sizes.get("nf", 1)))
    if len(fins) != 2 or fins[0] != fins[1]:
        raise FitError(f"{cell}: expected one matched input pair, found fin counts {fins}")
    return fins[0]


def pair_sigma(fins):
    """Offset sigma of a pair, each device at 25 mV over the root of its fins."""
    return math.sqrt(2) * MISMATCH_ONE_FIN / math.sqrt(fins)


# Parameter file

def write_params(path, values, notes, title):
    """Write name count values lines in the file order, each after its notes."""
    lines = [title]
    for name, row in values.items():
        row = np.atleast_1d(np.asarray(row, dtype=float))
        if row.ndim != 1 or row.size == 0 or not np.all(np.isfinite(row)):
            raise FitError(f"parameter {name} is not a finite row")
        lines += [f"# {text}" for text in notes.get(name, ())]
        if name in INTEGERS:
            if np.any(row != np.round(row)):
                raise FitError(f"parameter {name} must hold whole numbers")
            text = " ".join(f"{int(value)}" for value in row)
        else:
            text = " ".join(f"{value:.6e}" for value in row)
        lines.append(f"{name} {row.size} {text}")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def read_params(path):
    """Read a parameter file into name -> array, checking counts and numbers."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}") from None
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            count = int(fields[1])
            row = np.array([float(field) for field in fields[2:]])
        except (IndexError, ValueError):
            raise FitError(f"{path} line {number} is not 'name count values': {line[:60]!r}") from None
        if count != row.size or count == 0:
            raise FitError(f"{path} line {number}: {fields[0]} says {count} values, holds {row.size}")
        if not np.all(np.isfinite(row)):
            raise FitError(f"{path} line {number}: {fields[0]} holds a non-finite value")
        if fields[0] in values:
            raise FitError(f"{path} line {number}: {fields[0]} given twice")
        values[fields[0]] = row
    required = ("ui", "grid", "pad_step", "through_step", "replica_codes", "farend_step") + SCALARS \
        + ("trim_codes", "trim_threshold") + TRAILING
    missing = [name for name in required if name not in values]
    codes = values.get("replica_codes", np.empty(0))
    missing += [f"replica_step_{int(code)}" for code in codes if f"replica_step_{int(code)}" not in values]
    if missing:
        raise FitError(f"{path} lacks {', '.join(missing)}")
    for name in ("pad_step", "through_step", "farend_step", "tap_step") + \
            tuple(f"replica_step_{int(code)}" for code in codes):
        if values[name].size != POINTS:
            raise FitError(f"{path}: {name} has {values[name].size} points, expected {POINTS}")
    if values["trim_codes"].size != values["trim_threshold"].size:
        raise FitError(f"{path}: trim_codes and trim_threshold differ in length")
    return values


# Runs

def launch_schedule():
    """Deck values, the own edges as (code, time, sign) and the far source's edge of the launch run."""
    edges = [(FIRST_CODE, OWN_UP, 1)]
    values = {"unmute": UNMUTE, "replica_code": FIRST_CODE, "far_before": FAR_LOW, "far_after": FAR_HIGH}
    at = OWN_UP + PAD_WINDOW
    others = [code for code in REPLICA_CODES if code != FIRST_CODE]
    for index, code in enumerate(others, start=1):
        values[f"switch_{index}"] = at
        values[f"code_{index}"] = code
        edges.append((code, at + CODE_SETTLE, -edges[-1][2]))
        at = edges[-1][1] + REPLICA_WINDOW

    # back to zero and the far source to its low level, then to the first code
    times = [edge for _, edge, _ in edges]
    if edges[-1][2] > 0:
        times.append(at)
        at += REPLICA_WINDOW
    if len(times) > 6:
        raise FitError(f"the launch deck has six own edges, the codes need {len(times)}")
    values[f"switch_{len(others) + 1}"] = at
    values[f"code_{len(others) + 1}"] = FIRST_CODE
    names = ["own_up", "own_down", "own_up_2", "own_down_2", "own_up_3", "own_down_3"]
    for index, name in enumerate(names):
        values[name] = times[index] if index < len(times) else NEVER + index * 1e-9
    far = times[-1] + FAR_GAP
    values.update({"far_shift": times[-1], "far_up": far, "far_down": NEVER + 8e-9, "stop": far + PAD_WINDOW})
    return values, edges, far


def launch_run(folder, header, netlist):
    values, _, _ = launch_schedule()
    return run_deck(folder / "launch", "launch", "benches/blocks/launch.sp", header, netlist, values,
                    values["stop"])


def tap_run(folder, header, netlist):
    values = {"code_low": TAP_CODES[0], "code_high": TAP_CODES[1], "stop": TAP_STOP}
    return run_deck(folder / "echo_tap", "echo_tap", "benches/blocks/echo_tap.sp", header, netlist, values, TAP_STOP)


def tap_steps(data, codes=TAP_CODES, span=TAP_SPAN):
    """The tap's contribution at the slicer input for one code, after a rising and a falling own edge.

    The bench drives two summing amplifiers from one launch, each with a tap at
    one of the two codes. Their difference over the code span is the tap alone,
    and each table is cut to zero after span points, which the pulse must have left.
    """
    time = data["time"]
    drive = difference(data, "txd", "txdb")
    rise = edge_time(time, drive, 0.0, TAP_EDGE_AFTER, "rise")
    fall = edge_time(time, drive, 0.0, rise, "fall")
    if fall - rise < (span + GRID) * STEP:
        raise FitError(f"the tap bench's falling edge comes {(fall - rise) / UI:.1f} UI after the rising one, "
                       f"inside the {span / GRID:.0f} UI the tap needs")
    low, high = (difference(data, f"sump{copy}", f"sumn{copy}") for copy in "lh")
    tap = (high - low) / (codes[1] - codes[0])
    steps = {}
    for name, edge, sign in (("rise", rise, 1), ("fall", fall, -1)):
        table = np.zeros(POINTS)
        table[:span] = sign * step_table(time, tap, edge, points=span)
        peak = np.max(np.abs(table[:span]))
        tail = np.max(np.abs(table[span - 2 * GRID:span]))
        if peak <= 0 or tail > 0.05 * peak:
            raise FitError(f"the tap's response after the {name} edge still holds {tail * 1e3:.3f} mV of its "
                           f"{peak * 1e3:.3f} mV peak at {span / GRID:.0f} UI")
        steps[name] = table
    return steps


def block_figures(folder, name, header, netlist, needed, values=None):
    """Figures of a deck of benches/blocks, which may quit early, so its figures mark completion."""
    output = run_spice(folder / name, name, deck_text(f"benches/blocks/{name}.sp", header, netlist, values or {}),
                       marker=False)
    figures = lane.figures_of(output)
    missing = [figure for figure in needed if figure not in figures]
    if missing:
        raise FitError(f"block bench {name} printed no {', '.join(missing)}; see {folder / name / (name + '.log')}")
    return figures


def difference(data, positive, negative):
    return data[f"v({positive})"] - data[f"v({negative})"]


def held_table(time, values, edge, window):
    """Step table over a window after the nominal edge, held at its last level to the full length.

    The window stops 30 ps short, because the measured edge lags the nominal one
    by up to about 10 ps and the next event starts 10 ps before its time.
    """
    count = int((window - 30e-12) / STEP)
    table = np.empty(POINTS)
    table[:count] = step_table(time, values, edge, points=count)
    table[count:] = table[count - HELD:count].mean()
    return table


def launch_steps(data):
    """Near and far pad steps of the first own edge, a replica step a code, and the far source's step."""
    _, edges, far = launch_schedule()
    time = data["time"]
    drive = difference(data, "txd", "txdb")
    replica = difference(data, "repp", "repn")
    steps = {"replica": {}}
    for index, (code, nominal, sign) in enumerate(edges):
        edge = edge_time(time, drive, 0.0, nominal - 30e-12, "rise" if sign > 0 else "fall")
        if index == 0:
            steps["pad"] = held_table(time, difference(data, "padp", "padn"), edge, PAD_WINDOW)
            steps["far"] = held_table(time, difference(data, "farp", "farn"), edge, PAD_WINDOW)
        steps["replica"][code] = sign * held_table(time, replica, edge, REPLICA_WINDOW)
    steps["farend"] = held_table(time, difference(data, "padp", "padn"), far, PAD_WINDOW)
    return steps


def uniform(data, start, step):
    time = data["time"]
    grid = np.arange(start, time[-1], step)
    return {name: np.interp(grid, time, values) for name, values in data.items()}


def fit(corner, header, netlist, folder, workers=3):
    """Measure the blocks at a corner and write the model's parameter file; returns its path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", "0.7"))
    netlist_text = Path(netlist).read_text()
    CPU_SECONDS.clear()
    say(f"corner {corner}: launch run over {len(REPLICA_CODES)} replica codes and the far source, slicer "
        f"thresholds, echo_tap, clock_buffer and tx_mux2 benches on {workers} workers")

    # run every deck, one ngspice thread each, the longest first
    with ThreadPoolExecutor(workers) as pool:
        tap = pool.submit(tap_run, folder, header, netlist)
        launch = pool.submit(launch_run, folder, header, netlist)
        groups = [pool.submit(measure_thresholds, folder / f"threshold{index}", header, netlist, vdd, codes)
                  for index, codes in enumerate(THRESHOLD_GROUPS)]
        buffer = pool.submit(block_figures, folder, "clock_buffer", header, netlist, ("delay_ps",), BUFFER_RUN)
        mux = pool.submit(block_figures, folder, "tx_mux2", header, netlist, ("copy_delay_ps", "launch_delay_ps"),
                          MUX_RUN)
        launch, tap, buffer, mux = launch.result(), tap.result(), buffer.result(), mux.result()
        thresholds = merge_thresholds([group.result() for group in groups])
    for result in thresholds:
        say(describe_threshold(result))
    thresholds, missing = check_thresholds(thresholds)
    if missing:
        say("warning: no threshold each way at trim code " + ", ".join(f"{code:+d}" for code in missing)
            + "; the table ends at the codes measured")
    say("every run done; ngspice CPU seconds: " + ", ".join(f"{name} {seconds:.0f}"
                                                         for name, seconds in sorted(CPU_SECONDS.items()))
        + f"; {sum(CPU_SECONDS.values()):.0f} in all")

    values, notes = parameters(corner, launch, thresholds, buffer, mux, netlist_text, missing, tap)
    path = folder / "params.txt"
    write_params(path, values, notes, f"# aucbidi model parameters, {corner}, written by aucbidi.fit")
    read_params(path)
    say(f"wrote {path}")
    return path


def parameters(corner, launch, thresholds, buffer, mux, netlist_text, missing=(), tap=None):
    """Every parameter of the file, in its order, with the notes on where each came from."""
    values, notes = {}, {}
    values["ui"] = UI
    values["grid"] = GRID
    notes["ui"] = [f"Model parameters at {corner}, fitted from transistor-level block runs at this corner",
                   "on the schematics' netlist (launch.sp, threshold.sp, echo_tap.sp, clock_buffer.sp, tx_mux2.sp)."]

    # own launch steps
    steps = launch_steps(launch)
    pad, through = steps["pad"], steps["far"]
    say(f"pad step settles at {pad[-40:].mean() * 1e3:.1f} mV, far pad at {through[-40:].mean() * 1e3:.1f} mV")
    values["pad_step"] = pad
    values["through_step"] = through
    edge = "t = 0 where the pre-driver input (kit INVx3 outputs) crosses zero differentially"
    notes["pad_step"] = [f"Launch run, near pad padp - padn, first own edge (rising, replica code {FIRST_CODE}), {edge};",
                         f"held at its mean over the last {HELD} points after {PAD_WINDOW * 1e9:.2f} ns. Far end "
                         "a silent 50 ohm source with its 150 fF pad a leg."]
    notes["through_step"] = ["Same edge, far pad farp - farn, held the same way."]

    # summing amplifier gain, replica weight and pole, from the own edges alone
    # The far source's levels move the amplifier's operating point, which took the
    # gain 0.6 % lower at tt, so the fit ends where the far source first moves.
    fine_step = 0.5e-12
    schedule, _, _ = launch_schedule()
    grid = uniform(launch, OWN_UP - 0.5e-9, fine_step)
    count = int((schedule["far_shift"] - (OWN_UP - 0.5e-9)) / fine_step)
    runs = [tuple((grid[f"v({positive})"] - grid[f"v({negative})"])[:count]
                  for positive, negative in (("padp", "padn"), ("repp", "repn"), ("sump", "sumn")))]
    summing = fit_summing(runs, fine_step)
    swing = max(np.ptp(out) for _, _, out in runs)
    say(f"summing amplifier: gain {summing['gain']:.4f}, replica weight {summing['weight']:.4f}, "
        f"pole {summing['pole'] / 1e9:.2f} GHz, rms residual {summing['rms'] * 1e3:.2f} mV over {swing * 1e3:.0f} mV")

    if summing["weight"] <= 0:
        say("warning: the summing amplifier adds the replica to the pad instead of subtracting it")
    values["replica_codes"] = REPLICA_CODES
    notes["replica_codes"] = ["Replica codes of the launch run."]
    for code in REPLICA_CODES:
        name = f"replica_step_{code}"
        values[name] = summing["weight"] * steps["replica"][code]
        notes[name] = [f"Launch run, replica repp - repn at the own edge after the code settled, falling edges "
                       f"negated, held after {REPLICA_WINDOW * 1e9:.2f} ns,", f"times the summing network's "
                       f"replica weight {summing['weight']:.4f} (fitted below), so that the slicer input is "
                       "sum_gain times", "the pole of pad_step less this step."] if code == REPLICA_CODES[0] else []
    steps_settled = [values[f"replica_step_{code}"][-40:].mean() for code in REPLICA_CODES]
    say("replica steps settle at " + ", ".join(f"{code}: {level * 1e3:.1f} mV"
                                                for code, level in zip(REPLICA_CODES, steps_settled)))

    # far source step
    farend = steps["farend"]
    say(f"far-source step settles at {farend[-40:].mean() * 1e3:.1f} mV at the near pad")
    values["farend_step"] = farend
    notes["farend_step"] = [f"Launch run, last: bench source {FAR_LOW:g} to {FAR_HIGH:g} V a leg behind 50 ohm "
                            "and its pad, 20 ps edges, rising; near pad", "padp - padn, own driver holding a zero and "
                            f"the source at {FAR_LOW:g} V for {FAR_GAP * 1e9:.2f} ns before, t = 0 at the middle "
                            "of the source edge, held as pad_step."]

    # summing offset and input pair gain, both muted
    window = np.linspace(UNMUTE - 300e-12, UNMUTE - 50e-12, 64)
    sample = {node: measure.sample(launch["time"], difference(launch, *node.split(":")), window).mean()
              for node in ("padp:padn", "repp:repn", "sump:sumn")}
    offset = sample["sump:sumn"] - summing["gain"] * (sample["padp:padn"] - summing["weight"] * sample["repp:repn"])
    gate = difference(launch, "xsum.sum_a", "xsum.sum_b")
    out = difference(launch, "sump", "sumn")
    levels = [np.linspace(at - 300e-12, at - 50e-12, 64) for at in (OWN_UP, OWN_UP + PAD_WINDOW)]
    gate_swing = np.diff([measure.sample(launch["time"], gate, at).mean() for at in levels])[0]
    out_swing = np.diff([measure.sample(launch["time"], out, at).mean() for at in levels])[0]
    pair_gain = out_swing / gate_swing
    pad_muted = sample["padp:padn"]
    offset, pair_gain = float(offset), float(pair_gain)
    say(f"summing offset {offset * 1e3:.2f} mV, input pair gain {pair_gain:.3f}; muted pad reads "
        f"{pad_muted * 1e3:.1f} mV")
    values["sum_gain"] = summing["gain"]
    values["sum_pole"] = summing["pole"]
    values["sum_offset"] = offset
    notes["sum_gain"] = [f"Least-squares fit over the launch run from {(OWN_UP - 0.5e-9) * 1e9:.1f} to "
                         f"{schedule['far_shift'] * 1e9:.2f} ns, every replica code, "
                         "sump - sumn against gain x single pole x", "(pad - weight x replica) plus a constant; "
                         f"replica weight {summing['weight']:.4f}, rms residual {summing['rms'] * 1e3:.2f} mV "
                         f"over {swing * 1e3:.0f} mV."]
    notes["sum_pole"] = ["Same fit."]
    notes["sum_offset"] = [f"Launch run, both muted at replica code {FIRST_CODE}: sump - sumn less sum_gain x "
                           "(pad - weight x replica).", f"The muted pad itself reads {pad_muted * 1e3:.1f} mV, "
                           "which the gain term removes."]

    # slicer thresholds
    values["trim_codes"] = [result["code"] for result in thresholds]
    values["trim_threshold"] = [(result["rise"] + result["fall"]) / 2 for result in thresholds]
    disagree = sum(result["rise_disagree"] + result["fall_disagree"] for result in thresholds)
    say(f"slicer thresholds: {disagree} decisions off the fitted thresholds in all")
    if np.any(np.diff(values["trim_threshold"]) <= 0):
        say("warning: the slicer threshold does not rise with every trim code measured")
    notes["trim_codes"] = ["Threshold runs: the summing amplifier into two slicers at the code, 8 GHz clock, "
                           "pad pair ramped up and then down, coarse then fine", "(threshold.sp, one unit a code)."]
    notes["trim_threshold"] = ["Mean of the thresholds after a run of zeros and after a run of ones, slicer input "
                               "(sump - sumn); the two are, in mV:"]
    notes["trim_threshold"] += [f"code {result['code']:+d}: {result['rise'] * 1e3:.2f} after zeros, "
                                f"{result['fall'] * 1e3:.2f} after ones" for result in thresholds]
    if missing:
        notes["trim_codes"] += ["Code " + ", ".join(f"{code:+d}" for code in missing) + f" found no threshold "
                                f"each way within a pad ramp of +-{COARSE_SPAN * 1e3:.0f} mV, so the table "
                                "ends at the codes measured."]

    # mismatch sigma of slicer and summing pair
    slicer_fins = pair_fins(netlist_text, "slicer", gates=("inp", "inn"))
    summing_fins = pair_fins(netlist_text, "sum_amp", drains=("outp", "outn"))
    slicer_sigma = pair_sigma(slicer_fins)
    summing_sigma = pair_sigma(summing_fins) * pair_gain
    values["offset_sigma"] = math.hypot(slicer_sigma, summing_sigma)
    notes["offset_sigma"] = [f"Slicer input pair of {slicer_fins} fins a device: {slicer_sigma * 1e3:.2f} mV; "
                             f"summing input pair of {summing_fins} fins a device,",
                             f"{pair_sigma(summing_fins) * 1e3:.2f} mV times its gain {pair_gain:.3f} into the "
                             f"slicer (launch runs): {summing_sigma * 1e3:.2f} mV; root sum square.",
                             "Each device has the specification's 25 mV over the root of its fins, so a pair has "
                             "root 2 times that."]

    # clock timing
    values["buffer_delay"] = buffer["delay_ps"] * 1e-12
    values["copy_delay"] = mux["copy_delay_ps"] * 1e-12
    values["skew"] = lane.clock_skew()
    notes["buffer_delay"] = [f"clock_buffer.sp at this corner to {BUFFER_RUN['stop'] * 1e9:.1f} ns, 1 ps step, "
                             f"delay_ps = {buffer['delay_ps']:.3f}."]
    notes["copy_delay"] = [f"tx_mux2.sp at this corner to {MUX_RUN['stop'] * 1e9:.1f} ns, 1 ps step, copy_delay_ps = "
                           f"{mux['copy_delay_ps']:.3f} (launch_delay_ps = {mux['launch_delay_ps']:.3f})."]
    notes["skew"] = ["Line clock-to-data skew from the channel model (aucbidi.lane.clock_skew)."]
    say(f"buffer delay {buffer['delay_ps']:.2f} ps, copy delay {mux['copy_delay_ps']:.2f} ps, "
        f"skew {values['skew'] * 1e12:.2f} ps")

    # echo tap
    if tap is None:
        raise FitError("the fit needs the tap bench's run")
    steps = tap_steps(tap)
    table = (steps["rise"] + steps["fall"]) / 2
    trip = round_trip(pad, through)
    peak = int(np.argmax(np.abs(table)))
    half = np.flatnonzero(np.abs(table) >= np.abs(table[peak]) / 2)
    asymmetry = np.max(np.abs(steps["rise"] - steps["fall"]))
    values["tap_step"] = table
    notes["tap_step"] = [f"Tap bench (echo_tap.sp): the tap at codes {TAP_CODES[0]} and {TAP_CODES[1]} on two summing "
                         "amplifiers of one launch, their difference",
                         "over the code span at the slicer input, the mean of a rising and a negated falling own edge,",
                         f"t = 0 at the pre-driver input, cut to zero after {TAP_SPAN} points. The two edges differ by "
                         f"{asymmetry * 1e3:.3f} mV,", f"and the far pad's round trip is {trip} points."]
    say(f"tap: {-table[peak] * 1e3:.3f} mV a code at point {peak}, above half from {half[0]} to {half[-1]}; "
        f"far pad round trip {trip} points; rising and falling edges within {asymmetry * 1e3:.3f} mV")

    # order as the file format lists them
    order = ["ui", "grid", "pad_step", "through_step", "replica_codes"]
    order += [f"replica_step_{code}" for code in REPLICA_CODES]
    order += ["farend_step", *SCALARS, "trim_codes", "trim_threshold", *TRAILING]
    return {name: values[name] for name in order}, notes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aucbidi.fit",
                                     description="Fit the model's parameters from block runs at one corner.",
                                     epilog="Run it where signoff sets SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR "
                                            "and SIGNOFF_CORNER, or set them to the files of a signoff run.")
    parser.add_argument("--output", type=Path, help="copy the parameter file here")
    arguments = parser.parse_args(argv)
    corner, header, netlist, folder = lane.environment()
    path = fit(corner, header, netlist, folder / "fit")
    if arguments.output:
        text = path.read_text()
        arguments.output.write_text(f"# Generated by python3 -m aucbidi.fit at {corner} (the fit that bench model "
                                    f"runs); committed as the logic bench's parameter set at {corner}.\n{text}")
        say(f"copied to {arguments.output}")


if __name__ == "__main__":
    try:
        main()
    except (FitError, lane.LaneError, measure.MeasureError, OSError) as error:
        print(f"fit: error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
