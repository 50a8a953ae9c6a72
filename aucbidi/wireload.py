# Wire-load report

import argparse
import json
import math
import re
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from aucbidi import crossed
from aucbidi.crossed import CrossedError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/aucbidi.toml"
SCHEMATICS = ROOT / "xschem"
SOURCE = ROOT / "build/xschem"
OUT = ROOT / "build/wireload"
REPORT = ROOT / "doc/wireload.md"
START_MARKER = "<!-- wire loads: start -->"
END_MARKER = "<!-- wire loads: end -->"
FACTOR = 2
BENCHES = ("lane", "swing", "rloss", "offset")

# Ngspice processes at once; the lane's fit and the offset bench run several of their own
NGSPICE = 2
ALONE = ("offset",)


class WireLoadError(RuntimeError):
    pass


PRINT_LOCK = threading.Lock()


def say(text):
    with PRINT_LOCK:
        print(f"wireload: {text}", flush=True)


# Nets whose wire loads are doubled, by cell

@dataclass(frozen=True)
class Rule:
    cell: str
    nets: tuple | None
    about: str
    expected: bool = True

    def takes(self, nodes):
        return self.nets is None or any(node in self.nets for node in nodes)


# The driver and the summing amplifier lose every wire load, and each neighbour the wire
# loads on the ports it shares with them. The cells serve the bit lane and the clock lane alike.
RULES = (
    Rule("driver", None, "every net: pads, follower sources, enable and current-source top"),
    Rule("sum_amp", None, "every net: summing nodes, outputs, tail, bias and enable"),
    Rule("predriver", ("outp", "outn"), "outputs, the driver's inputs"),
    Rule("replica", ("outp", "outn"), "outputs, the summing amplifier's replica inputs"),
    Rule("echo_tap", ("outp", "outn"), "outputs, the summing amplifier's outputs"),
    Rule("summing_short", ("sinp", "sinn", "rinp", "rinn"), "outputs, the clock lane's summing inputs"),
    Rule("pad_esd", ("pad",), "pad; its pad capacitance is no wire load", expected=False),
    Rule("slicer", ("inp", "inn"), "inputs, on the summing amplifier's outputs", expected=False),
)


@dataclass(frozen=True)
class WireLoad:
    cell: str
    name: str
    nodes: tuple
    value: str
    comment: str


# Read the wire loads from the schematic

SYMBOL = re.compile(r"^C \{([^}]*)\}\s+\S+\s+\S+\s+\S+\s+\S+\s+\{(.*)\}\s*$")
NAME = re.compile(r"(?:^|\s)name=(\S+)")
COMMENT = re.compile(r'(?:^|\s)comment="((?:[^"\\]|\\.)*)"')


def schematic_wire_loads(text):
    """Names and comments of the capacitors whose comment says wire, in schematic order."""
    found = []
    for line in text.splitlines():
        match = SYMBOL.match(line)
        if not match:
            if line.startswith("C {") and "capa.sym}" in line:
                raise WireLoadError(f"unreadable capacitor line: {line.strip()}")
            continue
        if not match.group(1).endswith("capa.sym"):
            continue
        attributes = match.group(2)
        comment = COMMENT.search(attributes)
        if not comment or "wire" not in comment.group(1).lower():
            continue
        name = NAME.search(attributes)
        if not name:
            raise WireLoadError(f"wire-load capacitor without a name: {line.strip()}")
        found.append((name.group(1), comment.group(1)))
    names = [name for name, _ in found]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise WireLoadError(f"wire-load capacitor named more than once: {', '.join(repeated)}")
    return found


# Double them in the netlist

def netlist_line(lines, name):
    """Index of the one netlist line that places instance name."""
    found = [index for index, line in enumerate(lines) if line.split()[:1] and line.split()[0].lower() == name.lower()]
    if not found:
        raise WireLoadError(f"instance {name} is not in the netlist")
    if len(found) > 1:
        raise WireLoadError(f"instance {name} is in the netlist {len(found)} times")
    return found[0]


def doubled_value(value):
    inner = value[1:-1] if value.startswith("{") and value.endswith("}") else value
    if not inner or "{" in inner or "}" in inner:
        raise WireLoadError(f"unreadable capacitor value {value!r}")
    return f"{{{FACTOR}*({inner})}}"


def double_cell(cell, schematic, netlist, rule):
    """Netlist text with the rule's wire loads doubled, and the wire loads it doubled."""
    loads = schematic_wire_loads(schematic)
    lines = netlist.splitlines()
    doubled = []
    for name, comment in loads:
        index = netlist_line(lines, name)
        words = lines[index].split()
        if len(words) < 4 or (index + 1 < len(lines) and lines[index + 1].startswith("+")):
            raise WireLoadError(f"capacitor {name} of {cell} is not on one line as name, two nodes and value")
        nodes, value = tuple(words[1:3]), words[3]
        if not rule.takes(nodes):
            continue
        words[3] = doubled_value(value)
        lines[index] = " ".join(words)
        doubled.append(WireLoad(cell, name, nodes, value, comment))
    if rule.expected and not doubled:
        where = "anywhere in the cell" if rule.nets is None else f"on {', '.join(rule.nets)}"
        raise WireLoadError(f"no wire load {where} in {cell}, which should have one")
    return "\n".join(lines) + "\n", doubled


def library_cells(root=ROOT):
    path = Path(root) / CONFIG
    try:
        data = tomllib.loads(path.read_text())
        return list(data["library"]["cells"])
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise WireLoadError(f"cannot read the library cells from {path}: {error}") from None


def write_netlists(cells, source, schematics, target, rules=RULES):
    """Copy every cell's netlist, with the wire loads of the rules doubled."""
    target.mkdir(parents=True, exist_ok=True)
    by_cell = {rule.cell: rule for rule in rules}
    missing = [rule.cell for rule in rules if rule.cell not in cells]
    if missing:
        raise WireLoadError(f"cells of the wire-load rules not in the library: {', '.join(missing)}")
    doubled = []
    for cell in cells:
        netlist_path = source / f"{cell}.spice"
        try:
            netlist = netlist_path.read_text()
        except OSError as error:
            raise WireLoadError(f"cannot read the netlist of {cell}: {error}") from None
        if cell in by_cell:
            schematic_path = schematics / f"{cell}.sch"
            try:
                schematic = schematic_path.read_text()
            except OSError as error:
                raise WireLoadError(f"cannot read the schematic of {cell}: {error}") from None

            # Refuse a netlist older than its schematic, whose wire loads may have moved
            if schematic_path.stat().st_mtime > netlist_path.stat().st_mtime:
                raise WireLoadError(f"{netlist_path} is older than {schematic_path}; run make netlist")
            netlist, found = double_cell(cell, schematic, netlist, by_cell[cell])
            doubled += found
        (target / f"{cell}.spice").write_text(netlist)
    return doubled


def read_loads(path):
    try:
        return [WireLoad(item["cell"], item["name"], tuple(item["nodes"]), item["value"], item["comment"])
                for item in json.loads(Path(path).read_text())]
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise WireLoadError(f"cannot read the list of doubled wire loads {path}: {error}") from None


def wire_load_table(doubled):
    lines = ["| Cell | Instance | Net | Value | Schematic comment |", "|---|---|---|---|---|"]
    for load in doubled:
        net = " ".join(node for node in load.nodes if node != "vss") or " ".join(load.nodes)
        value = load.value.strip("{}").replace("*cscale", "")
        lines.append(f"| `{load.cell}` | {load.name} | `{net}` | {value} | {load.comment} |")
    return "\n".join(lines) + "\n"


# Runs

def revision():
    """Commit of the tree the runs use, marked when the tree holds changes."""
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    except OSError:
        return "not recorded"
    return result.stdout.strip() if result.returncode == 0 and result.stdout.strip() else "not recorded"


def locked_corners(root=ROOT):
    try:
        return list(crossed.locked_corners(root))
    except CrossedError as error:
        raise WireLoadError(str(error)) from None


def run_folder(out, side, bench, corner):
    return out / side / bench / corner


def command(bench, corner, folder, netlists, cores):
    words = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", str(cores), "--out", str(folder)]
    if netlists is not None:
        words[3:3] = ["-D", f"netlists={netlists}"]
    return words


def environment(slots):
    """Ngspice processes for each bench, so the runs together keep within NGSPICE."""
    share = max(1, NGSPICE // slots)
    return {"AUCBIDI_FIT_WORKERS": str(share), "OFFSET_JOBS": str(NGSPICE)}


def launch(bench, corner, out, side, netlists, slots):
    """One signoff sim run, with its CPU time from the kernel."""
    folder = run_folder(out, side, bench, corner)
    folder.parent.mkdir(parents=True, exist_ok=True)
    stem = folder.parent / corner
    cores = NGSPICE if bench in ALONE else max(1, NGSPICE // slots)
    words = command(bench, corner, folder, netlists, cores)
    start = time.monotonic()
    try:
        returncode, cpu = crossed.run_measured(words, stem, environment(1 if bench in ALONE else slots))
    except OSError as error:
        raise WireLoadError(f"cannot start signoff: {error}") from None
    record = {
        "command": words,
        "returncode": returncode,
        "cpu_seconds": cpu,
        "wall_seconds": time.monotonic() - start,
        "revision": revision(),
    }
    Path(f"{stem}.json").write_text(json.dumps(record))
    return record


def run_all(jobs, out, netlists, slots):
    """Run (side, bench, corner) jobs, the benches of ALONE one at a time after the others."""
    done = []
    lock = threading.Lock()

    def job(side, bench, corner, slots):
        say(f"start {bench} at {corner}, {side}")
        record = launch(bench, corner, out, side, netlists if side == "doubled" else None, slots)
        with lock:
            done.append((side, bench, corner))
            say(f"[{len(done)}/{len(jobs)}] {bench} at {corner}, {side}: exit code {record['returncode']}, "
                f"{record['cpu_seconds']:.0f} CPU s, {record['wall_seconds'] / 60:.1f} min")

    shared = [item for item in jobs if item[1] not in ALONE]
    alone = [item for item in jobs if item[1] in ALONE]
    with ThreadPoolExecutor(slots) as pool:
        for future in [pool.submit(job, *item, slots) for item in shared]:
            future.result()
    for item in alone:
        job(*item, 1)


# Figures

@dataclass(frozen=True)
class Figure:
    bench: str
    name: str
    about: str
    digits: int

    @property
    def key(self):
        return f"{self.bench}.{self.name}"


FIGURES = (
    Figure("lane", "bit_errors", "PRBS7 bit errors, both directions together", 0),
    Figure("lane", "bits_each_way", "Bits compared in each direction", 0),
    Figure("lane", "eye_height_mv", "Eye height at the slicer input (mV)", 1),
    Figure("lane", "eye_width_ui", "Eye width (UI)", 3),
    Figure("lane", "residual_echo_mv", "Residual echo, worst phase (mV)", 1),
    Figure("lane", "energy_pj", "Energy of the end per bit sent (pJ)", 3),
    Figure("swing", "far_pad_mvppd", "Far pad swing after 32 equal bits (mVppd)", 1),
    Figure("rloss", "high_db", "Worst return loss, driver high (dB)", 2),
    Figure("rloss", "low_db", "Worst return loss, driver low (dB)", 2),
    Figure("offset", "residual_mv", "Residual offset after trim, worst seed and slicer (mV)", 2),
    Figure("offset", "seeds", "Mismatch seeds with a result", 0),
    Figure("offset", "partial_residual_mv", "Residual offset over the seeds measured, where the bench stops (mV)", 2),
    Figure("offset", "partial_seeds", "Seeds measured, where the bench stops", 0),
)
NO_FIGURE = "no figure"
PARTIAL = re.compile(r"^offset: worst after trim over the (\d+) seeds measured ([+-]?\d+(?:\.\d+)?) mV", re.MULTILINE)
BENCH_LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")


def bench_figures(text):
    """Figures that a command bench prints itself, one name = value a line."""
    figures = {}
    for line in text.splitlines():
        match = BENCH_LINE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            figures[name] = float(value)
        except ValueError:
            raise WireLoadError(f"figure {name} is not a number: {value!r}") from None
    return figures


def read_figures(bench, stdout, returncode, values="", log="", rows=None):
    """Figures of one signoff sim run by name, or the reason it has none."""
    run = crossed.read_run(bench, "", stdout, returncode, values=values, rows=rows or {})
    if not run.ran():
        raise WireLoadError(run.problem)
    figures = {}
    for name, found in run.figures.items():
        if len(found) != 1:
            raise WireLoadError(f"figure {name} of bench {bench} is printed {len(found)} times")
        figures[name] = found[0]

    # Fill in figures that signoff left off a shortened result line from the bench's own lines
    for name, value in bench_figures(log).items():
        if name in figures and not math.isclose(figures[name], value, rel_tol=1e-3, abs_tol=1e-9):
            raise WireLoadError(f"figure {name} of bench {bench} reads {figures[name]} in the result line "
                                f"and {value} in the bench's log")
        figures.setdefault(name, value)
    return figures


def collect(out, side, bench, corner, rows):
    """Figures of a finished run, with its record; a run without figures gives its reason."""
    folder = run_folder(out, side, bench, corner)
    stem = folder.parent / corner
    try:
        record = json.loads(Path(f"{stem}.json").read_text())
        stdout = Path(f"{stem}.out").read_text()
        record["finished"] = Path(f"{stem}.json").stat().st_mtime
    except (OSError, json.JSONDecodeError) as error:
        return None, {}, f"no record of the run: {error}"
    values = folder / "spec" / "values.csv"
    log = folder / "spec" / bench / corner / "command.log"
    log_text = log.read_text() if log.is_file() else ""
    try:
        figures = read_figures(bench, stdout, record["returncode"],
                               values.read_text() if values.is_file() else "", log_text, rows)
    except (WireLoadError, CrossedError) as error:
        return record, partial_offset(log_text) if bench == "offset" else {}, str(error)
    return record, figures, ""


def partial_offset(log):
    """Worst residual over the seeds that the offset bench measured before it stopped."""
    found = PARTIAL.findall(log)
    if len(found) != 1:
        return {}
    seeds, residual = found[0]
    return {"partial_residual_mv": abs(float(residual)), "partial_seeds": float(seeds)}


def read_baseline(path, corners, figures=FIGURES):
    """Baseline figures by corner from a TOML file with a table of every figure at each corner."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise WireLoadError(f"cannot read the baseline {path}: {error}") from None
    source = data.pop("source", None)
    if not isinstance(source, str) or not source.strip():
        raise WireLoadError(f"the baseline {path} names no source run")
    unknown = sorted(set(data) - set(corners))
    if unknown:
        raise WireLoadError(f"the baseline {path} has unknown corners: {', '.join(unknown)}")
    keys = {figure.key for figure in figures}
    baseline = {}
    for corner in corners:
        table = data.get(corner)
        if not isinstance(table, dict):
            raise WireLoadError(f"the baseline {path} has no figures at {corner}")
        flat = {f"{bench}.{name}": value for bench, names in table.items() if isinstance(names, dict)
                for name, value in names.items()}
        if len(flat) != sum(len(names) if isinstance(names, dict) else 1 for names in table.values()):
            raise WireLoadError(f"the baseline {path} at {corner} is not a table of benches")
        missing = sorted(keys - set(flat))
        extra = sorted(set(flat) - keys)
        if missing or extra:
            raise WireLoadError(f"the baseline {path} at {corner}: "
                                + "; ".join(part for part in (f"missing {', '.join(missing)}" if missing else "",
                                                               f"unknown {', '.join(extra)}" if extra else "") if part))
        baseline[corner] = {}
        for key, value in flat.items():
            if value == NO_FIGURE:
                continue
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise WireLoadError(f"the baseline {path} at {corner}: {key} is {value!r}, not a number "
                                    f"or {NO_FIGURE!r}")
            baseline[corner][key] = float(value)
    return source.strip(), baseline


# Report

def limit_texts(root=ROOT):
    """Limit of every figure from the locked specification rows."""
    path = Path(root) / "signoff/aucbidi.limits.toml"
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise WireLoadError(f"cannot read {path}: {error}") from None
    texts = {}
    for row in rows:
        parts = []
        if "min" in row:
            parts.append(f"{row['min']:g} or more")
        if "max" in row:
            parts.append("0" if row["max"] == 0 and not parts else f"{row['max']:g} or less")
        if not parts:
            continue
        text = " and ".join(parts)
        if row.get("corners"):
            text += " at " + ", ".join(row["corners"])
        if row.get("stretch"):
            text += " (stretch)"

        # A figure held by two rows keeps the one that covers every corner
        if row["figure"] not in texts or not row.get("corners"):
            texts[row["figure"]] = text
    return texts


def number(value, digits):
    return f"{value:.{digits}f}"


def change(before, after, digits):
    if before is None or after is None:
        return ""
    step = after - before
    if round(step, digits) == 0:
        return number(0, digits)
    return f"{step:+.{digits}f}"


def corner_table(corner, baseline, doubled, limits, figures=FIGURES):
    lines = [f"| Figure at {corner} | Baseline | Wire loads doubled | Change | Limit |", "|---|---|---|---|---|"]
    for figure in figures:
        before = baseline.get(figure.key)
        after = doubled.get(figure.key)
        lines.append(
            f"| {figure.about} | {NO_FIGURE if before is None else number(before, figure.digits)} "
            f"| {NO_FIGURE if after is None else number(after, figure.digits)} "
            f"| {change(before, after, figure.digits)} | {limits.get(figure.key, '')} |"
        )
    return "\n".join(lines) + "\n"


def section(corners, baseline_source, baseline, doubled, problems, loads, limits, timing, not_run):
    lines = [
        f"`make wireload` (`python3 -m aucbidi.wireload`) copies the netlists with every wire load on the "
        f"driver's and summing amplifier's nets multiplied by {FACTOR} and runs the benches "
        f"{', '.join(BENCHES)} on the copy through `signoff sim` at every locked corner. The figures come from "
        "the transistor schematics with the doubled wire loads. The baseline is " + baseline_source + ".",
        "",
    ]
    for corner in corners:
        lines += [corner_table(corner, baseline.get(corner, {}), doubled.get(corner, {}), limits).rstrip("\n"), ""]
    if problems:
        lines += ["Runs without figures:", ""]
        lines += [f"- {problem}" for problem in problems]
        lines.append("")
    if not_run:
        lines += ["Not run: " + ", ".join(not_run) + ".", ""]
    lines += [timing, "", "The wire loads doubled, by cell, instance and net:", "", wire_load_table(loads).rstrip("\n")]
    return "\n".join(lines) + "\n"


def replace_section(text, body):
    if text.count(START_MARKER) != 1 or text.count(END_MARKER) != 1:
        raise WireLoadError("the report must hold each wire-load marker exactly once")
    start = text.index(START_MARKER) + len(START_MARKER)
    end = text.index(END_MARKER)
    if end < start:
        raise WireLoadError("the wire-load end marker comes before the start marker")
    return text[:start] + "\n" + body.strip("\n") + "\n" + text[end:]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aucbidi.wireload")
    parser.add_argument("--baseline", type=Path, help="baseline figures (TOML) in place of runs on the normal netlists")
    parser.add_argument("--corner", action="append", help="run only at this corner (the report is left alone)")
    parser.add_argument("--collect", action="store_true", help="rebuild the table from the runs already made")
    parser.add_argument("--jobs", type=int, default=2, help="benches at once, other than offset (default 2)")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--report", type=Path, default=REPORT)
    options = parser.parse_args(argv)

    try:
        corners = locked_corners()
        unknown = [corner for corner in options.corner or [] if corner not in corners]
        if unknown:
            raise WireLoadError(f"not a locked corner: {', '.join(unknown)}")
        chosen = options.corner or corners
        limits = limit_texts()
        rows = crossed.specification_rows(ROOT)

        # Write the doubled netlists, or read back the list of the runs being collected
        listing = options.out / "doubled.json"
        if options.collect:
            loads = read_loads(listing)
        else:
            loads = write_netlists(library_cells(), SOURCE, SCHEMATICS, options.out / "xschem")
            listing.write_text(json.dumps([load.__dict__ for load in loads], indent=1))
        say(f"{len(loads)} wire loads doubled in {len({load.cell for load in loads})} cells")
        for load in loads:
            say(f"  {load.cell} {load.name} on {' '.join(load.nodes)}, {load.value} ({load.comment})")
        netlists = (options.out / "xschem").resolve()
        try:
            netlists = netlists.relative_to(ROOT)
        except ValueError:
            pass

        if options.baseline:
            source, baseline = read_baseline(options.baseline, corners)
            sides = ["doubled"]
        else:
            source = "the same benches on the normal netlists, run by the same command"
            baseline = {}
            sides = ["doubled", "normal"]
    except (WireLoadError, CrossedError) as error:
        say(f"error: {error}")
        return 2

    # Run the benches, the doubled side first
    start = time.monotonic()
    if not options.collect:
        jobs = [(side, bench, corner) for side in sides for bench in BENCHES for corner in chosen]
        order = {bench: index for index, bench in enumerate(BENCHES)}
        jobs.sort(key=lambda job: (job[1] in ALONE, sides.index(job[0]), order[job[1]], chosen.index(job[2])))
        say(f"{len(jobs)} runs, at most {options.jobs} at once and {NGSPICE} ngspice processes")
        run_all(jobs, options.out, str(netlists), max(1, options.jobs))
    wall = time.monotonic() - start

    # Collect every figure
    doubled, problems, cpu, spans, revisions = {}, [], 0.0, [], set()
    missing = []
    for side in sides:
        for corner in corners:
            for bench in BENCHES:
                record, figures, problem = collect(options.out, side, bench, corner, rows)
                if record is None:
                    missing.append(f"{bench} at {corner}" + ("" if side == "doubled" else ", normal netlists"))
                    continue
                cpu += record["cpu_seconds"]
                spans.append((record["finished"] - record["wall_seconds"], record["finished"]))
                revisions.add(record.get("revision", "not recorded"))
                if problem:
                    problems.append(f"{bench} at {corner}, {side} wire loads: {problem}")
                target = doubled if side == "doubled" else baseline
                for name, value in figures.items():
                    target.setdefault(corner, {})[f"{bench}.{name}"] = value

    span = (max(end for _, end in spans) - min(begin for begin, _ in spans)) if spans else 0.0
    timing = (f"Runs at revision {', '.join(sorted(revisions)) or 'not recorded'}. They took {cpu:.0f} CPU seconds "
              f"and {span / 60:.0f} minutes from the first start to the last end, with at most {options.jobs} "
              f"benches and {NGSPICE} ngspice processes at once and offset alone.")
    text = section(corners, source, baseline, doubled, problems, loads, limits, timing, missing)
    (options.out / "table.md").write_text(text)
    print(text, flush=True)
    if options.corner:
        say(f"table in {options.out / 'table.md'}; report left alone for a partial run")
    else:
        try:
            options.report.write_text(replace_section(options.report.read_text(), text))
        except (OSError, WireLoadError) as error:
            say(f"error: report not written: {error}")
            return 1
        say(f"table written to {options.report}")
    say(f"wall time of this session {wall / 60:.1f} min")
    if problems or missing:
        for item in problems + [f"{item}: not run" for item in missing]:
            say(f"failed: {item}")
        return 1
    say("every bench ran at every corner")
    return 0


if __name__ == "__main__":
    sys.exit(main())
