# Model parameter fit

import argparse
import math
import os
import re
import subprocess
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
THRESHOLD_CODES = (-31, -16, -8, 0, 8, 16, 31)
FAR_LOW = 0.24
FAR_HIGH = 0.46

# Tap bench: codes of the two copies that give the step, the first data word, the
# rising edge's search start, and the span after the edge that the tap's pulse
# must have left by
# The first word comes 0.5 ns sooner than in the block bench, which moved the table
# by 0.0001 mV at tt, and the 2 ps step limit of the other decks moved it by
# 0.06 mV. The span stays at 12 UI, because at ss_cold the falling edge's response
# has a second pulse of 0.4 mV at 5 UI.
TAP_CODES = (-16, 15)
TAP_DATA_AT = 1057.5e-12
TAP_EDGE_AFTER = TAP_DATA_AT - 157.5e-12
TAP_STOP = 3.15e-9
TAP_SPAN = 12 * GRID
TAP_MAX_STEP = 2e-12

# Block benches for the clock delays, cut after the delays at a 1 ps step, which
# moved them by 0.02 ps at tt
BUFFER_RUN = {"max_step": 1e-12, "stop": 2.2e-9}
MUX_RUN = {"max_step": 1e-12, "stop": 0.9e-9}

# Both ends muted, as in the link's offset step; the levels are means over the last window
MUTE_RUN = {"stop": 3.5e-9, "window": 0.5e-9}
MUTE_FIGURES = ("slicer_mv", "pad_mv", "far_pad_mv", "pad_common_mv")

# Threshold voltage mismatch, 25 mV for one fin over the root of the fin count
MISMATCH_ONE_FIN = 25e-3

# Launch deck timing, seconds
# One run takes every replica code. The first own edge, at the middle code, gives
# the pad steps. The replica then takes each other code and settles, and the next
# own edge gives its step. The far source steps last, with the own driver at zero.
# Each table is held at its last level after its window, which leaves it within
# about 0.2 mV of a 2.5 ns window at tt. A far gap of 1.25 ns in place of 1.75 ns
# moved the far-source step by 0.02 mV at tt.
UNMUTE = 1.5e-9
OWN_UP = 3.0e-9
FIRST_CODE = 16
PAD_WINDOW = 1.75e-9
REPLICA_WINDOW = 0.6e-9
CODE_SETTLE = 0.7e-9
FAR_GAP = 1.25e-9
NEVER = 20e-9
HELD = 16

# Threshold search, pad volts
# Each rate is one slicer decision (half a clock period). A sweep starts half a
# decision of the previous rate before the bracket found by the last sweep of its
# direction. The final sweeps start a further SEARCH_RUN_IN before it, because at
# trim codes -31 and +31 the slicer keeps its last decision beyond its threshold
# and the coarser sweeps find the flip late, by up to 15 mV at ss_cold (failure
# note "Threshold sweeps too short at full trim"). JUMP_HOLD and JUMP_TIME place
# a pad jump after the segment's start, which the run has passed when the
# sources are altered.
COARSE_SPAN = 0.3
PAD_COMMON = 0.375
UNITS = 7
SEARCH_RATES = (0.040, 0.006, 0.00104)
SEARCH_MARGIN = 0.5
SEARCH_RESTARTS = 2
SEARCH_RUN_IN = 0.030
SEARCH_PERIOD = 2 * UI
SEARCH_FIRST = 3
SEARCH_LIMIT = 96
JUMP_HOLD = 3e-12
JUMP_TIME = 15e-12

# Order of the parameter file
SCALARS = ("sum_gain", "sum_pole", "sum_offset")
INTEGERS = ("grid", "replica_codes", "trim_codes")
NEEDED_CODES = (-16, 0, 16)
TRAILING = ("offset_sigma", "buffer_delay", "copy_delay", "skew", "tap_step", "mute_symbol")


# ngspice CPU seconds by run folder
CPU_SECONDS = {}
CPU_LOCK = threading.Lock()

# Figures of the last fit that the parameter file does not carry
FIGURES = {}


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


def count_cpu(folder, seconds):
    """Add a run's CPU seconds under its folder's name."""
    folder = Path(folder)
    key = folder.name if folder.parent.name == "fit" else f"{folder.parent.name}/{folder.name}"
    with CPU_LOCK:
        CPU_SECONDS[key] = CPU_SECONDS.get(key, 0.0) + seconds


def run_spice(folder, name, text, marker=True):
    """Run one ngspice deck as the lane bench does, and count its CPU time."""
    try:
        return lane.run_spice(Path(folder), name, text, marker, cpu=lambda seconds: count_cpu(folder, seconds))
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


class UnitSearch:
    """Pad sweeps of one threshold unit, one clock period (a segment) at a time.

    Sweeps go up and down in turn, at the rates of SEARCH_RATES: up from a run
    of zeros until the first one, then down from ones until the first zero. A
    sweep at a finer rate starts a margin before the last decision ahead of the
    flip that the previous sweep of its direction found, so the slicer keeps the
    history of a ramp. The decisions of a segment are known one segment after it
    ends, so every sweep runs one segment past its flip, and the final sweeps
    keep their segments up to the one that flipped. A sweep that flips at
    its first decision starts again further back, after one segment at the
    reset level of its direction.
    """

    def __init__(self, code, rates=SEARCH_RATES, margin=SEARCH_MARGIN, span=COARSE_SPAN,
                 restarts=SEARCH_RESTARTS, run_in=SEARCH_RUN_IN):
        self.code = code
        self.rates = rates
        self.margin = margin
        self.run_in = run_in
        self.span = span
        self.restarts = restarts
        self.level = -span
        self.sweep = None
        self.pending = {"direction": 1, "stage": 0, "start": -span, "restarts": 0}
        self.serial = 0
        self.brackets = {}
        self.final = {}
        self.errors = {}
        self.done = False

    def plan(self, index):
        """Pad corners of segment index as (time, level), and the sweep it belongs to (or None)."""
        begin, end = index * SEARCH_PERIOD, (index + 1) * SEARCH_PERIOD
        points = [(begin + JUMP_HOLD, self.level)]
        if self.pending is not None and not self.done:
            sweep, self.pending = self.pending, None
            self.serial += 1
            sweep.update(id=self.serial, first=index, last=index, seen=0, before=None)
            if sweep.get("guard"):
                self.pending = sweep.pop("then")
            if sweep["start"] != self.level:
                points.append((begin + JUMP_HOLD + JUMP_TIME, sweep["start"]))
                self.level = sweep["start"]
            self.sweep = sweep
        sweep = self.sweep
        if self.done or sweep is None or sweep.get("guard"):
            points.append((end, self.level))
            return points, (None if self.done or sweep is None else sweep["id"])
        sweep["last"] = index
        self.level = float(np.clip(self.level + 2 * sweep["direction"] * self.rates[sweep["stage"]],
                                   -self.span, self.span))
        points.append((end, self.level))
        return points, sweep["id"]

    def observe(self, tag, decisions):
        """Decisions of one segment in time order, as (pad level, 0 or 1), for the sweep tagged."""
        sweep = self.sweep
        if self.done or sweep is None or tag != sweep["id"] or sweep.get("guard"):
            return
        name = "rise" if sweep["direction"] > 0 else "fall"
        flipped = 1 if sweep["direction"] > 0 else 0
        for level, decision in decisions:
            if decision not in (0, 1):
                raise FitError(f"slicer code {self.code:+d}: decision {decision!r} is neither 0 nor 1")
            if decision == flipped:
                if sweep["seen"] == 0:
                    self.restart(sweep, name)
                else:
                    self.flipped(sweep, name, (sweep["before"], level))
                return
            sweep["seen"] += 1
            sweep["before"] = level
            if sweep["direction"] * level >= self.span - 1e-9:
                history = "after zeros" if name == "rise" else "after ones"
                self.stop(f"no {name} {history} within a pad sweep to {sweep['direction'] * self.span * 1e3:+.0f} mV")
                return

    def flipped(self, sweep, name, bracket):
        stage = sweep["stage"]
        self.brackets[(name, stage)] = bracket
        if stage == len(self.rates) - 1:
            self.final[name] = (sweep["first"], sweep["last"] - 1)
        if sweep["direction"] > 0:
            if stage == 0:
                start = self.level
            else:
                start = self.brackets[("fall", stage - 1)][0] + self.margin * self.rates[stage - 1]
                start += self.run_in if stage == len(self.rates) - 1 else 0.0
            self.pending = {"direction": -1, "stage": stage, "start": min(start, self.span), "restarts": 0}
        elif stage + 1 < len(self.rates):
            start = self.brackets[("rise", stage)][0] - self.margin * self.rates[stage]
            start -= self.run_in if stage + 1 == len(self.rates) - 1 else 0.0
            self.pending = {"direction": 1, "stage": stage + 1, "start": max(start, -self.span), "restarts": 0}
        else:
            self.done = True

    def restart(self, sweep, name):
        """Start a sweep that flipped at once further back, after a segment at its reset level.

        The step back doubles with every restart.
        """
        stage, direction = sweep["stage"], sweep["direction"]
        if stage == 0 and direction > 0:
            self.stop(f"one at the first decision of a pad sweep from {-self.span * 1e3:.0f} mV, so no rise after zeros")
            return
        if sweep["restarts"] >= self.restarts:
            self.stop(f"{name} sweep flipped at its first decision {sweep['restarts'] + 1} times")
            return
        back = 4 * self.margin * self.rates[max(stage - 1, 0)] * 2 ** sweep["restarts"]
        start = float(np.clip(sweep["start"] - direction * back, -self.span, self.span))
        again = {"direction": direction, "stage": stage, "start": start, "restarts": sweep["restarts"] + 1}
        self.pending = {"direction": direction, "stage": stage, "start": -direction * self.span, "guard": True,
                        "then": again}

    def stop(self, error):
        name = "rise" if self.sweep["direction"] > 0 else "fall"
        self.errors[name] = error
        other = "fall" if name == "rise" else "rise"
        if other not in self.final:
            self.errors.setdefault(other, f"not measured, because the {name} sweep failed")
        self.done = True


class SpiceSession:
    """One ngspice run in pipe mode, driven a command block at a time; its output goes to the log."""

    def __init__(self, folder, name, text):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        lane.spiceinit(self.folder)
        (self.folder / f"{name}.sp").write_text(text)
        self.name = name
        self.log = open(self.folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.count = 0

    def send(self, *commands):
        """Run commands and return the lines they printed."""
        self.count += 1
        mark = f"session_mark_{self.count}"
        try:
            self.process.stdin.write("\n".join(commands) + f"\necho {mark}\n")
            self.process.stdin.flush()
        except (BrokenPipeError, ValueError):
            raise FitError(f"ngspice ended early; see {self.log.name}") from None
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == mark:
                for pattern in (*lane.SPICE_FAULTS, r"(?i)failed!"):
                    found = [text for text in lines if re.search(pattern, text)]
                    if found:
                        raise FitError(f"ngspice reported {found[0].strip()!r}; see {self.log.name}")
                return lines
            lines.append(line)
        raise FitError(f"ngspice ended early; see {self.log.name}")

    def values(self, *commands):
        """Names and numbers printed as name = value by commands."""
        found = {}
        for line in self.send(*commands):
            match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)", line)
            if match:
                found[match[1]] = float(match[2])
        return found

    def close(self):
        """Quit ngspice and return its CPU seconds."""
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            for line in self.process.stdout:
                self.log.write(line)
        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        self.log.close()
        return usage.ru_utime + usage.ru_stime


def source_commands(unit, points):
    """alter lines that give a unit's pad sources the corners from the last one already passed."""
    commands = []
    for side, sign in (("p", 1), ("n", -1)):
        values = [f"{time:.6e} {PAD_COMMON + sign * level / 2:.6f}" for time, level in points]
        commands.append(f"alter @vpad{side}{unit}[pwl] = [ 0 {values[0].split()[1]} {' '.join(values)} ]")
    return commands


def search_thresholds(folder, header, netlist, vdd, codes, **settings):
    """Slicer thresholds at the trim codes by sweeps that each stop at the slicer's flip, in one run.

    settings go to each unit's UnitSearch.
    """
    if len(codes) != UNITS:
        raise FitError(f"the threshold deck has {UNITS} units, not {len(codes)}")
    values = {f"code_{unit}": code for unit, code in enumerate(codes)}
    values["reset_low"] = -COARSE_SPAN
    text = deck_text("benches/fit/threshold.sp", header, netlist, values)
    units = [UnitSearch(code, **settings) for code in codes]
    corners = [[(0.0, -COARSE_SPAN)] for _ in units]
    tags = []
    session = SpiceSession(folder, "threshold", text)
    try:
        # power up with the pads at the low reset level, then find the clock edges
        # The first clock edge follows the supply ramp, so the edges are taken a period later.
        first = SEARCH_FIRST
        session.send("set noaskquit", f"stop when time > {first * SEARCH_PERIOD:.6e}",
                     f"tran 1p {SEARCH_LIMIT * SEARCH_PERIOD:.6e} 0 2p uic")
        edges = session.values(f"meas tran edge_a when v(clk0)={vdd / 2:.4f} rise=1 td={SEARCH_PERIOD:.4e}",
                               f"meas tran edge_b when v(clkb0)={vdd / 2:.4f} rise=1 td={SEARCH_PERIOD:.4e}")
        offsets = [edges[name] % SEARCH_PERIOD if name in edges else -1.0 for name in ("edge_a", "edge_b")]
        if not (JUMP_HOLD + JUMP_TIME < offsets[0] < SEARCH_PERIOD / 2 < offsets[1] < SEARCH_PERIOD):
            raise FitError(f"clock edges at {offsets[0] * 1e12:.1f} and {offsets[1] * 1e12:.1f} ps of the period "
                           "lie outside the segment that the sweeps assume")

        # one segment a step: plan, run, read the decisions of the segment before
        for index in range(first, SEARCH_LIMIT):
            if all(unit.done for unit in units):
                break
            commands, tag = [], []
            for number, unit in enumerate(units):
                points, sweep = unit.plan(index)
                corners[number] += points
                commands += source_commands(number, points)
                tag.append(sweep)
            tags.append((index, tag))
            end = (index + 1) * SEARCH_PERIOD
            reached = session.values(*commands, "delete all", f"stop when time > {end:.6e}", "resume",
                                     "let reached = time[length(time) - 1]", "print reached")
            if reached.get("reached", 0.0) < end:
                raise FitError(f"the threshold run stopped at {reached.get('reached', 0.0):.4e} s before {end:.4e} s")
            if len(tags) < 2:
                continue
            previous, previous_tags = tags[-2]
            instants = [previous * SEARCH_PERIOD + offset for offset in offsets]
            reads = []
            for number in range(len(units)):
                for slicer, instant in zip("ab", instants):
                    reads.append(f"meas tran q{slicer}{number} find v(xu{number}.q{slicer}) "
                                 f"at={instant + SEARCH_PERIOD - 5e-12:.6e}")
            read = session.values(*reads)
            for number, unit in enumerate(units):
                levels = pwl_value(corners[number], instants)
                decisions = []
                for slicer, level in zip("ab", levels):
                    name = f"q{slicer}{number}"
                    if name not in read:
                        raise FitError(f"no decision read from {name} of the threshold run")
                    decisions.append((float(level), int(read[name] > vdd / 2)))
                unit.observe(previous_tags[number], decisions)
        else:
            raise FitError(f"the threshold sweeps did not finish within {SEARCH_LIMIT} clock periods")
        say(f"threshold run: {index * SEARCH_PERIOD * 1e9:.2f} ns, {sum(unit.serial for unit in units)} sweeps "
            f"over {len(units)} codes")

        # waveforms for the thresholds
        names = ["v(clk0)", "v(clkb0)"] + [f"v(xu{number}.{node})" for number in range(len(units))
                                           for node in ("sump", "sumn", "qa", "qb")]
        session.send("set wr_singlescale", "set wr_vecnames", f"wrdata threshold.txt {' '.join(names)}")
    finally:
        count_cpu(folder, session.close())
    data = measure.read_wrdata(Path(folder) / "threshold.txt")
    return [sweep_thresholds(data, number, unit, points, offsets, vdd)
            for number, (unit, points) in enumerate(zip(units, corners))]


def sweep_thresholds(data, number, unit, corners, offsets, vdd):
    """Rise and fall thresholds of a unit from the decisions of its final sweeps, at the slicer input and pad."""
    result = {"code": unit.code}
    time = data["time"]
    summed = data[f"v(xu{number}.sump)"] - data[f"v(xu{number}.sumn)"]
    for direction in ("rise", "fall"):
        if direction not in unit.final:
            result[direction + "_error"] = unit.errors.get(direction, "no final sweep")
            continue
        first, last = unit.final[direction]
        instants, latched = [], []
        for slicer, offset in zip("ab", offsets):
            at = (np.arange(first, last + 1) * SEARCH_PERIOD + offset)
            instants.append(at)
            latched.append(measure.sample(time, data[f"v(xu{number}.q{slicer})"], at + SEARCH_PERIOD - 5e-12))
        instants, latched = np.concatenate(instants), np.concatenate(latched)
        decisions = measure.decide(latched, vdd / 2)
        inputs = measure.sample(time, summed, instants - 4e-12)
        sources = pwl_value(corners, instants)
        try:
            result[direction], result[direction + "_disagree"] = threshold_from_ramp(inputs, decisions)
            result[direction + "_source"], _ = threshold_from_ramp(sources, decisions)
        except FitError as error:
            result[direction + "_error"] = str(error)
    return result


def complete(result):
    return "rise_error" not in result and "fall_error" not in result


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
    the sweeps, and is then left out of the table. The fit fails, stating the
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
                       f"within a pad sweep of +-{COARSE_SPAN * 1e3:.0f} mV; {reached}")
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
    values = {"code_low": TAP_CODES[0], "code_high": TAP_CODES[1], "stop": TAP_STOP, "data_at": TAP_DATA_AT,
              "max_step": TAP_MAX_STEP}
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


def running_offset(summing, runs):
    """Summing output less gain x (pad - weight x replica) with data running, from fit_summing's first run.

    fit_summing takes each run from its first sample, so its constant is referred back to
    the absolute pad and replica levels.
    """
    pad, replica, _ = runs[0]
    return float(summing["constants"][0] - summing["gain"] * (pad[0] - summing["weight"] * replica[0]))


def settled_launch(pad_step, through_step):
    """Mean of the settled own and through steps: a pad's level for a symbol of 1 held at both ends, over 2."""
    return (float(np.asarray(pad_step)[-1]) + float(np.asarray(through_step)[-1])) / 2


def muted_symbol(pad_level, pad_step, through_step):
    """Symbol that a muted driver launches, from the pad level with both ends muted.

    A symbol x held at both ends leaves x / 2 times the settled own step plus x / 2
    times the settled through step at each pad, which is how the model adds them.
    """
    settled = settled_launch(pad_step, through_step)
    if not (math.isfinite(pad_level) and math.isfinite(settled)) or settled <= 0:
        raise FitError(f"muted symbol undefined: pad level {pad_level!r} V, settled steps {settled!r} V")
    return pad_level / settled


def muted_slicer_level(values):
    """Level that the model adds at the slicer input with both ends muted, against the data-mode level."""
    settled = settled_launch(values["pad_step"], values["through_step"])
    return float(values["sum_gain"][0] * values["mute_symbol"][0] * settled)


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
    FIGURES.clear()
    say(f"corner {corner}: launch run over {len(REPLICA_CODES)} replica codes and the far source, slicer "
        f"thresholds, echo_tap, clock_buffer, tx_mux2 and mute benches on {workers} workers")

    # run every deck, one ngspice thread each, the longest first
    with ThreadPoolExecutor(workers) as pool:
        tap = pool.submit(tap_run, folder, header, netlist)
        launch = pool.submit(launch_run, folder, header, netlist)
        search = pool.submit(search_thresholds, folder / "threshold", header, netlist, vdd, THRESHOLD_CODES)
        buffer = pool.submit(block_figures, folder, "clock_buffer", header, netlist, ("delay_ps",), BUFFER_RUN)
        mux = pool.submit(block_figures, folder, "tx_mux2", header, netlist, ("copy_delay_ps", "launch_delay_ps"),
                          MUX_RUN)
        mute = pool.submit(block_figures, folder, "mute", header, netlist, MUTE_FIGURES, MUTE_RUN)
        launch, tap, buffer, mux, mute = launch.result(), tap.result(), buffer.result(), mux.result(), mute.result()
        thresholds = search.result()
    for result in thresholds:
        say(describe_threshold(result))
    thresholds, missing = check_thresholds(thresholds)
    if missing:
        say("warning: no threshold each way at trim code " + ", ".join(f"{code:+d}" for code in missing)
            + "; the table ends at the codes measured")
    say("every run done; ngspice CPU seconds: " + ", ".join(f"{name} {seconds:.0f}"
                                                         for name, seconds in sorted(CPU_SECONDS.items()))
        + f"; {sum(CPU_SECONDS.values()):.0f} in all")

    values, notes = parameters(corner, launch, thresholds, buffer, mux, netlist_text, missing, tap, mute)
    path = folder / "params.txt"
    write_params(path, values, notes, f"# aucbidi model parameters, {corner}, written by aucbidi.fit")
    read_params(path)
    say(f"wrote {path}")
    return path


def parameters(corner, launch, thresholds, buffer, mux, netlist_text, missing=(), tap=None, mute=None):
    """Every parameter of the file, in its order, with the notes on where each came from."""
    values, notes = {}, {}
    values["ui"] = UI
    values["grid"] = GRID
    notes["ui"] = [f"Model parameters at {corner}, fitted from transistor-level block runs at this corner",
                   "on the schematics' netlist (launch.sp, threshold.sp, echo_tap.sp, clock_buffer.sp, tx_mux2.sp, mute.sp)."]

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

    data_level = running_offset(summing, runs)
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
    rates = ", ".join(f"{rate * 1e3:g}" for rate in SEARCH_RATES)
    notes["trim_codes"] = ["Threshold run: the summing amplifier into two slicers at the code, 8 GHz clock, pad pair "
                           "swept up and down in turn", f"until each flip, at {rates} mV of pad a decision "
                           "(threshold.sp, one unit a code)."]
    notes["trim_threshold"] = ["Mean of the thresholds after a run of zeros and after a run of ones, slicer input "
                               "(sump - sumn); the two are, in mV:"]
    notes["trim_threshold"] += [f"code {result['code']:+d}: {result['rise'] * 1e3:.2f} after zeros, "
                                f"{result['fall'] * 1e3:.2f} after ones" for result in thresholds]
    if missing:
        notes["trim_codes"] += ["Code " + ", ".join(f"{code:+d}" for code in missing) + f" found no threshold "
                                f"each way within a pad sweep of +-{COARSE_SPAN * 1e3:.0f} mV, so the table "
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

    # muted launch of both ends
    if mute is None:
        raise FitError("the fit needs the mute bench's figures")
    pad_level = mute["pad_mv"] * 1e-3
    values["mute_symbol"] = muted_symbol(pad_level, pad, through)
    shift = mute["slicer_mv"] * 1e-3 - data_level
    FIGURES["mute_shift"] = shift
    notes["mute_symbol"] = [f"Mute bench (mute.sp): both ends muted through the line, the far end a muted copy of the "
                            f"launch; near pad {mute['pad_mv']:.3f} mV,",
                            f"far pad {mute['far_pad_mv']:.3f} mV, pad common mode {mute['pad_common_mv']:.1f} mV, "
                            f"slicer input {mute['slicer_mv']:.3f} mV against {data_level * 1e3:.3f} mV with",
                            "data running (the summing fit's offset). The symbol is the near pad level over the mean "
                            "of the settled pad_step and through_step."]
    say(f"muted launch, both ends: pad {mute['pad_mv']:.3f} mV, far pad {mute['far_pad_mv']:.3f} mV, slicer input "
        f"{mute['slicer_mv']:.3f} mV, {shift * 1e3:+.3f} mV from the data-mode level; muted symbol "
        f"{values['mute_symbol']:+.5f}")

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
