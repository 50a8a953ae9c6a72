# Crossed corners

import argparse
import csv
import json
import math
import os
import re
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/aucbidi.toml"
README = ROOT / "README.md"
OUT = ROOT / "build/crossed"
START_MARKER = "<!-- crossed corners: start -->"
END_MARKER = "<!-- crossed corners: end -->"
SLOTS = 2


class CrossedError(RuntimeError):
    pass


PRINT_LOCK = threading.Lock()


def say(text):
    with PRINT_LOCK:
        print(f"crossed: {text}", flush=True)


@dataclass(frozen=True)
class Target:
    low: float | None = None
    high: float | None = None
    text: str = "reported"

    def judged(self):
        return self.low is not None or self.high is not None

    def margin(self, value):
        """Distance inside the target, negative outside."""
        if not self.judged():
            return math.inf
        if not math.isfinite(value):
            return -math.inf
        margins = []
        if self.low is not None:
            margins.append(value - self.low)
        if self.high is not None:
            margins.append(self.high - value)
        return min(margins)

    def met(self, value):
        return self.margin(value) >= 0


@dataclass(frozen=True)
class Figure:
    bench: str
    name: str
    about: str
    target: Target = Target()


@dataclass(frozen=True)
class Crossing:
    key: str
    corner: str
    overrides: tuple

    def arguments(self):
        words = ["--corner", self.corner]
        for name, value in self.overrides:
            words += ["--at", f"{name}={value}"]
        return words


CROSSINGS = (
    Crossing("ss_cold_high_vdd", "ss_cold", (("vdd", "0.735"),)),
    Crossing("ff_hot_low_vdd", "ff_cold", (("temp", "125"), ("vdd", "0.665"))),
    Crossing("ss_cold_fast_rc", "ss_cold", (("rscale", "0.85"), ("cscale", "0.90"))),
    Crossing("ss_hot_fast_rc", "ss_hot", (("rscale", "0.85"), ("cscale", "0.90"))),
    Crossing("ff_cold_slow_rc", "ff_cold", (("rscale", "1.15"), ("cscale", "1.10"))),
)

# Benches in the order of the table
BENCHES = ("driver", "replica", "sum_amp", "slicer", "deser4", "clock_buffer", "tx_mux2",
           "swing", "rloss", "offset", "detector", "echo_tap")

# Benches that run two ngspice processes of their own, so they run alone
ALONE = ("offset", "detector")
ENVIRONMENT = {"OFFSET_JOBS": "2"}

FIGURES = (
    Figure("driver", "headroom_mv", "current-source headroom, far end driving a one (mV)", Target(low=100, text="100 or more")),
    Figure("driver", "swing_mvppd", "launch on long runs (mVppd)", Target(low=215, text="215 or more")),
    Figure("driver", "rout_high_ohm", "output impedance, high leg (ohm)", Target(45, 55, "45 to 55")),
    Figure("driver", "rout_low_ohm", "output impedance, low leg (ohm)", Target(45, 55, "45 to 55")),
    Figure("driver", "edge_ps", "edge 20-80 % (ps)", Target(high=15, text="15 or less")),
    Figure("replica", "echo_best_code", "mid-run balance code", Target(1, 30, "1 to 30, off the rails")),
    Figure("replica", "launch_margin_up_pct", "launch move to the top of the code range (%)", Target(low=7, text="7 or more")),
    Figure("replica", "launch_margin_down_pct", "launch move to the bottom of the code range (%)", Target(low=8, text="8 or more")),
    Figure("replica", "edge_skew_ps", "edge skew against the pad, positive when later (ps)"),
    Figure("sum_amp", "gain", "net gain", Target(0.9, 1.1, "0.9 to 1.1")),
    Figure("sum_amp", "bw_ghz", "bandwidth into two slicers (GHz)", Target(low=12, text="12 or more")),
    Figure("sum_amp", "cm_out_mv", "output common mode (mV)", Target(400, 550, "400 to 550")),
    Figure("sum_amp", "lin_err_mv", "linearity error over 450 mVppd (mV)", Target(high=4, text="4 or less")),
    Figure("slicer", "trim_step_mv", "trim step (mV)", Target(text="about 3, reported")),
    Figure("slicer", "trim_range_mv", "smaller full-code trim range (mV)", Target(low=90, text="90 or more")),
    Figure("slicer", "clk_to_q_ps", "clock to q with 10 mV (ps)"),
    Figure("deser4", "errors", "errors", Target(high=0, text="0")),
    Figure("deser4", "setup_margin_ps", "setup margin (ps)"),
    Figure("clock_buffer", "delay_ps", "delay (ps)", Target(high=20, text="20 or less")),
    Figure("clock_buffer", "duty_error_ps", "duty-cycle error (ps)", Target(high=3, text="3 or less")),
    Figure("tx_mux2", "errors", "8:1 tree errors", Target(high=0, text="0")),
    Figure("tx_mux2", "copy_delay_ps", "launch copy delay (ps)"),
    Figure("swing", "far_pad_mvppd", "far-end pad swing, far end silent (mVppd)", Target(low=200, text="200 or more")),
    Figure("rloss", "high_db", "return loss, driver high (dB)", Target(high=-10, text="-10 or less")),
    Figure("rloss", "low_db", "return loss, driver low (dB)", Target(high=-10, text="-10 or less")),
    Figure("offset", "residual_mv", "residual offset after trim, worst seed (mV)", Target(high=8, text="8 or less")),
    Figure("offset", "pretrim_mv", "offset before trim, worst seed (mV)"),
    Figure("offset", "seeds", "mismatch seeds", Target(low=20, text="20 or more")),
    Figure("detector", "false_detects", "phases that count the own clock's echo as a clock", Target(high=0, text="0")),
    Figure("detector", "missed_phases", "far clock phases of 16 that no detector phase counts", Target(high=0, text="0")),
    Figure("detector", "zero_flag", "zero too high for the threshold, or not found", Target(high=0, text="0")),
    Figure("detector", "far_margin_mv", "far clock above the threshold, worst phase (mV)"),
    Figure("detector", "echo_margin_mv", "own clock's echo below the threshold (mV)"),
)


# Parse the figures that signoff sim prints

PAIR = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")
ROW_MISSED = re.compile(r"^row \w+, missed on the schematic: ", re.MULTILINE)
SHORTENED = re.compile(r"^(\S+) and \d+ more$")


def parse_figures(text, bench):
    """Figures of the one result line that signoff sim prints for a bench run."""
    prefix = f"{bench} "
    lines = [line for line in text.splitlines() if line.startswith(prefix) and ": " in line]
    if not lines:
        raise CrossedError(f"no result line for bench {bench}")
    if len(lines) > 1:
        raise CrossedError(f"{len(lines)} result lines for bench {bench}, expected one")
    body = lines[0].split(": ", 1)[1].strip()
    if not body:
        raise CrossedError(f"the result line of bench {bench} holds no figures")

    figures = {}
    pairs = body.split(", ")
    shortened = SHORTENED.match(pairs[-1])
    if shortened:
        pairs[-1] = shortened.group(1)
    for pair in pairs:
        match = PAIR.match(pair.strip())
        if not match:
            raise CrossedError(f"unreadable figure {pair!r} of bench {bench}")
        name, text_value = match.groups()

        # Read a figure printed several times, which signoff shows as its range
        try:
            values = [float(part) for part in text_value.split("..")]
        except ValueError:
            raise CrossedError(f"figure {name} of bench {bench} is not a number: {text_value!r}") from None
        if len(values) > 2:
            raise CrossedError(f"figure {name} of bench {bench} is not a number or a range: {text_value!r}")
        figures.setdefault(name, []).extend(values)
    return figures


def specification_rows(root=ROOT):
    """Figure of every specification row, by row name."""
    rows = {}
    for name in (CONFIG, "signoff/aucbidi.limits.toml"):
        path = Path(root) / name
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CrossedError(f"cannot read {path}: {error}") from None
        rows.update({row["name"]: row["figure"] for row in data.get("spec", [])})
    return rows


def row_figures(text, bench, rows):
    """Figures of a bench from the values.csv that signoff sim writes for its specification rows."""
    lines = text.splitlines()
    if not lines:
        return {}
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or not {"row", "value"} <= set(reader.fieldnames):
        raise CrossedError("values.csv has no row and value columns")
    figures = {}
    for record in reader:
        figure = rows.get(record["row"], "")
        if not figure.startswith(f"{bench}."):
            continue
        try:
            value = float(record["value"])
        except (TypeError, ValueError):
            raise CrossedError(f"row {record['row']} in values.csv is not a number: {record['value']!r}") from None
        figures.setdefault(figure.split(".", 1)[1], []).append(value)
    return figures


def worst(values, target):
    """The value with the least margin to its target."""
    if not values:
        raise CrossedError("no value to judge")
    if not target.judged():
        return values[0]
    return min(values, key=target.margin)


# Results

@dataclass
class Run:
    bench: str
    crossing: str
    returncode: int | None = None
    cpu_seconds: float = 0.0
    figures: dict = field(default_factory=dict)
    problem: str = ""
    row_missed: bool = False

    def ran(self):
        return (self.returncode == 0 or self.row_missed) and not self.problem


def read_run(bench, crossing, stdout, returncode, cpu_seconds=0.0, stderr="", values="", rows=None):
    run = Run(bench, crossing, returncode, cpu_seconds)

    # Exit code 1 with a missed specification row is still a run, judged by its figures
    run.row_missed = returncode == 1 and bool(ROW_MISSED.search(stdout))
    if returncode != 0 and not run.row_missed:
        said = [line for line in stdout.splitlines() if line.startswith("SIGNOFF ERROR")]
        said += [line.split(": ", 1)[1] for line in stdout.splitlines() if line.startswith(f"{bench} ") and ": " in line]
        said += [line for line in stderr.splitlines() if line.strip()]
        run.problem = f"exit code {returncode}" + (f", {said[0].strip()}" if said else "")
        return run
    try:
        run.figures = parse_figures(stdout, bench)

        # Fill in row figures that signoff left off a long result line
        for name, found in row_figures(values, bench, rows or {}).items():
            run.figures.setdefault(name, found)
    except CrossedError as error:
        run.problem = str(error)
    return run


def cell(run, figure):
    """Text of one table cell and whether it misses its target."""
    if run is None or not run.ran():
        return "no run", True
    values = run.figures.get(figure.name)
    if not values:
        return "no figure", True
    value = worst(values, figure.target)
    if not math.isfinite(value):
        return str(value), True
    missed = figure.target.judged() and not figure.target.met(value)
    text = number(value)
    return (f"**{text}**" if missed else text), missed


def number(value):
    size = abs(value)
    if value == int(value) and size < 1e6:
        return str(int(value))
    if size >= 100:
        return f"{value:.0f}"
    if size >= 10:
        return f"{value:.1f}"
    if size >= 1:
        return f"{value:.2f}"
    return f"{value:.3g}"


# Tables

def locked_corners(root=ROOT):
    path = Path(root) / "signoff/aucbidi.limits.toml"
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossedError(f"cannot read the locked corners from {path}: {error}") from None
    return {corner["name"]: corner for corner in data.get("corner", [])}


def crossing_rows(crossings, corners):
    """Process, supply, temperature, rscale and cscale of each crossing."""
    rows = []
    for crossing in crossings:
        if crossing.corner not in corners:
            raise CrossedError(f"crossing {crossing.key} starts from unknown corner {crossing.corner}")
        corner = corners[crossing.corner]
        values = {
            "vdd": corner["vdd"],
            "temp": corner["temp"],
            "rscale": corner["params"]["rscale"],
            "cscale": corner["params"]["cscale"],
        }
        for name, value in crossing.overrides:
            if name not in values:
                raise CrossedError(f"crossing {crossing.key} sets unknown parameter {name}")
            values[name] = float(value)
        rows.append((crossing, corner["process"], values))
    return rows


def table(figures, crossings, runs, corners):
    """Markdown of the crossing definitions and the results."""
    lines = [
        "| Crossing | From corner | Process | Supply (V) | Temperature (C) | rscale | cscale |",
        "|---|---|---|---|---|---|---|",
    ]
    for crossing, process, values in crossing_rows(crossings, corners):
        lines.append(
            f"| {crossing.key} | {crossing.corner} | {process} | {values['vdd']:.3f} | {values['temp']:g} "
            f"| {values['rscale']:.2f} | {values['cscale']:.2f} |"
        )

    lines += ["", "| Figure | Target | " + " | ".join(c.key for c in crossings) + " | Misses |"]
    lines.append("|---|---|" + "---|" * len(crossings) + "---|")
    for figure in figures:
        texts, misses = [], []
        for crossing in crossings:
            text, missed = cell(runs.get((figure.bench, crossing.key)), figure)
            texts.append(text)
            if missed:
                misses.append(crossing.key)
        lines.append(
            f"| {figure.bench}, {figure.about} | {figure.target.text} | "
            + " | ".join(texts) + f" | {', '.join(misses) or 'none'} |"
        )
    return "\n".join(lines) + "\n"


def failures(benches, figures, crossings, runs):
    """Runs that did not run and figures that no run printed."""
    found = []
    for crossing in crossings:
        for bench in benches:
            run = runs.get((bench, crossing.key))
            if run is None:
                found.append(f"{bench} at {crossing.key}: not run")
            elif not run.ran():
                found.append(f"{bench} at {crossing.key}: {run.problem}")
            else:
                for figure in figures:
                    if figure.bench == bench and not run.figures.get(figure.name):
                        found.append(f"{bench} at {crossing.key}: no figure {figure.name}")
    return found


def replace_section(text, section):
    """README text with the section between the markers replaced."""
    if text.count(START_MARKER) != 1 or text.count(END_MARKER) != 1:
        raise CrossedError("README must hold each crossed-corner marker exactly once")
    start = text.index(START_MARKER) + len(START_MARKER)
    end = text.index(END_MARKER)
    if end < start:
        raise CrossedError("the crossed-corner end marker comes before the start marker")
    return text[:start] + "\n" + section.strip("\n") + "\n" + text[end:]


def section(figures, crossings, runs, corners, cpu_seconds, wall_seconds, sessions, left_out):
    ran = len([run for run in runs.values() if run.ran()])
    missing = len([run for run in runs.values() if run.returncode is None])
    failed = len(runs) - ran - missing
    if wall_seconds is None:
        wall = "wall time not recorded"
    else:
        wall = f"wall time {wall_seconds / 60:.0f} min" + (f" in {sessions} sessions" if sessions > 1 else "")
    lines = [
        f"`make crossed` runs each block bench once through `signoff sim` at the {len(crossings)} crossings below, "
        "outside CI, and writes this section. The figures come from the block benches on the schematics "
        "with estimated wire loads. A value in bold misses its target. `no run` marks a run that signoff "
        "refused or that failed, and `no figure` a figure that the run did not print.",
        "",
        table(figures, crossings, runs, corners).rstrip("\n"),
        "",
        f"Of {len(runs)} bench runs, {ran} gave figures, {failed} failed or were refused and {missing} "
        f"were not run. CPU time {cpu_seconds:.0f} s over all runs, {wall}, "
        f"with at most {SLOTS} benches at once and the benches that run simulations of their own "
        f"in parallel ({', '.join(ALONE)}) alone.",
    ]
    if left_out:
        lines += ["", "Not in the configuration at this run, so not run: " + ", ".join(left_out) + "."]

    # Name the benches that have no record, such as one added to the configuration after the run
    absent = {}
    for (bench, key), run in runs.items():
        if run.returncode is None:
            absent.setdefault(bench, []).append(key)
    if absent:
        names = [bench if len(keys) == len(crossings) else f"{bench} at {', '.join(keys)}" for bench, keys in absent.items()]
        lines += ["", "Not run: " + "; ".join(names) + "."]
    return "\n".join(lines) + "\n"


# Runs

def command(bench, crossing, out):
    return ["signoff", "sim", CONFIG, bench, *crossing.arguments(), "-j", "1", "--out", str(out)]


def run_measured(words, stem, environment):
    """Run a command with its output in stem.out and stem.err; its exit code and CPU seconds, children included.

    OSError when the command cannot start.
    """
    with open(f"{stem}.out", "w") as stdout, open(f"{stem}.err", "w") as stderr:
        process = subprocess.Popen(words, cwd=ROOT, stdout=stdout, stderr=stderr, env=os.environ | environment)
        _, status, usage = os.wait4(process.pid, 0)

    # Reap the child here, so the kernel's usage covers signoff and its ngspice runs
    return os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime


def launch(bench, crossing, out):
    """One signoff sim run, with its CPU time from the kernel."""
    folder = out / "runs" / bench / crossing.key
    folder.mkdir(parents=True, exist_ok=True)
    (out / "logs").mkdir(parents=True, exist_ok=True)
    stem = out / "logs" / f"{bench}.{crossing.key}"
    words = command(bench, crossing, folder)
    try:
        returncode, cpu = run_measured(words, stem, ENVIRONMENT)
    except OSError as error:
        return Run(bench, crossing.key, None, problem=f"cannot start signoff: {error}")
    Path(f"{stem}.json").write_text(json.dumps({"command": words, "returncode": returncode, "cpu_seconds": cpu}))
    return collect_one(bench, crossing, out)


def collect_one(bench, crossing, out):
    stem = out / "logs" / f"{bench}.{crossing.key}"
    values = out / "runs" / bench / crossing.key / "spec" / "values.csv"
    try:
        record = json.loads(Path(f"{stem}.json").read_text())
        stdout = Path(f"{stem}.out").read_text()
        stderr = Path(f"{stem}.err").read_text()
        rows = specification_rows()
    except (OSError, json.JSONDecodeError, CrossedError) as error:
        return Run(bench, crossing.key, None, 0.0, problem=f"no record of the run: {error}")

    # Read the row values, which a refused run never wrote
    try:
        values_text = values.read_text()
    except OSError:
        values_text = ""
    return read_run(bench, crossing.key, stdout, record["returncode"], record["cpu_seconds"], stderr, values_text, rows)


def configured_benches(root=ROOT):
    path = Path(root) / CONFIG
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossedError(f"cannot read {path}: {error}") from None
    return {bench["name"] for bench in data.get("bench", [])}


def run_all(benches, crossings, out, collect_only):
    jobs = [(bench, crossing) for crossing in crossings for bench in benches]
    runs = {}
    lock = threading.Lock()

    # Run one job and report it
    def job(bench, crossing):
        if collect_only:
            run = collect_one(bench, crossing, out)
        else:
            say(f"start {bench} at {crossing.key}: {' '.join(crossing.arguments())}")
            run = launch(bench, crossing, out)
        with lock:
            runs[(bench, crossing.key)] = run
            state = f"{len(run.figures)} figures" if run.ran() else f"FAILED: {run.problem}"
            say(f"[{len(runs)}/{len(jobs)}] {bench} at {crossing.key}, {run.cpu_seconds:.0f} CPU s, {state}")

    # Run the single-process benches two at a time, then the others alone
    single = [(bench, crossing) for bench, crossing in jobs if bench not in ALONE]
    several = [(bench, crossing) for bench, crossing in jobs if bench in ALONE]
    with ThreadPoolExecutor(SLOTS) as pool:
        for future in [pool.submit(job, bench, crossing) for bench, crossing in single]:
            future.result()
    for bench, crossing in several:
        job(bench, crossing)
    return runs


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aucbidi.crossed")
    parser.add_argument("--bench", action="append", help="run only this bench (the README is left alone)")
    parser.add_argument("--crossing", action="append", help="run only at this crossing (the README is left alone)")
    parser.add_argument("--collect", action="store_true", help="rebuild the table from the last runs' logs")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--readme", type=Path, default=README)
    options = parser.parse_args(argv)

    try:
        configured = configured_benches()
        corners = locked_corners()
        wanted = options.bench or list(BENCHES)
        unknown = [bench for bench in wanted if bench not in BENCHES]
        if unknown:
            raise CrossedError(f"not in the crossed bench table: {', '.join(unknown)}")
        benches = [bench for bench in wanted if bench in configured]
        left_out = [bench for bench in wanted if bench not in configured]
        if not benches:
            raise CrossedError("none of the benches is in the configuration")
        known = {crossing.key: crossing for crossing in CROSSINGS}
        unknown = [key for key in options.crossing or [] if key not in known]
        if unknown:
            raise CrossedError(f"no crossing {', '.join(unknown)}")
        crossings = [known[key] for key in options.crossing] if options.crossing else list(CROSSINGS)
        partial = bool(options.bench or options.crossing)
        crossing_rows(CROSSINGS, corners)
    except CrossedError as error:
        say(f"error: {error}")
        return 2

    say(f"{len(benches)} benches at {len(crossings)} crossings, at most {SLOTS} at once")
    if left_out:
        say(f"not in the configuration, left out: {', '.join(left_out)}")
    options.out.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    runs = run_all(benches, crossings if not options.collect else CROSSINGS, options.out, options.collect)
    wall = time.monotonic() - start
    cpu = sum(run.cpu_seconds for run in runs.values())

    # Keep the wall time of each session for a later collect
    summary = options.out / "summary.json"
    try:
        sessions = json.loads(summary.read_text())["sessions"]
    except (OSError, json.JSONDecodeError, KeyError):
        sessions = []
    if not options.collect:
        sessions = sessions if partial else []
        sessions.append({"benches": benches, "wall_seconds": wall})
        summary.write_text(json.dumps({"sessions": sessions}, indent=1))
    wall = sum(session["wall_seconds"] for session in sessions) if sessions else None

    # Write the table, and the README after a whole run
    figures = [figure for figure in FIGURES if figure.bench in benches]
    text = section(figures, CROSSINGS, runs, corners, cpu, wall, len(sessions), left_out)
    (options.out / "table.md").write_text(text)
    print(text, flush=True)
    if partial:
        say(f"table in {options.out / 'table.md'}; README left alone for a partial run")
    else:
        try:
            options.readme.write_text(replace_section(options.readme.read_text(), text))
        except (OSError, CrossedError) as error:
            say(f"error: README not written: {error}")
            return 1
        say(f"table written to {options.readme}")

    problems = failures(benches, figures, CROSSINGS, runs)
    say(f"CPU time {cpu:.0f} s, wall time {'not recorded' if wall is None else f'{wall:.0f} s'}")
    if problems:
        for problem in problems:
            say(f"failed: {problem}")
        return 1
    say("every bench ran at every crossing")
    return 0


if __name__ == "__main__":
    sys.exit(main())
