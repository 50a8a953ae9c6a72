# Logic flow bench

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow/config.mk"
STAGE_FOLDERS = ("asap7", "aucbidi", "base")
# signoff counts the flow as one core beside up to seven other runs, so it keeps to four threads
THREADS = 4

# The slack figures only mean something at the specified clocks
CLOCK_PERIODS_NS = {"clk_word": 1.0, "clk_ser": 0.5, "clk_rx": 0.5}
CORNERS = ("slow", "fast")

TIME_UNITS = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "s": 1.0}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    pass


def say(text):
    print(text, flush=True)


def route_violations(log):
    """Detailed-route DRC count after the last iteration plus antenna nets from the last check."""
    drc = re.findall(r"Number of violations = (\d+)\.", log)
    antenna = re.findall(r"Found (\d+) net violations\.", log)
    if not drc:
        raise FlowError("no violation count in the detailed-route log")
    if not antenna:
        raise FlowError("no antenna check in the detailed-route log")
    return int(drc[-1]) + int(antenna[-1])


def synthesis_cells(report):
    """Cell count of the flattened netlist from the synthesis statistics."""
    totals = re.findall(rf"^\s*(\d+)\s+{NUMBER}\s+cells\s*$", report, re.M)
    if len(totals) != 1:
        raise FlowError(f"the synthesis report holds {len(totals)} cell totals, not one")
    return int(totals[0])


def stage_times(log):
    """Wall and CPU seconds of one stage from the timing line that the flow appends to its log."""
    match = re.search(r"^Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec\. "
                      rf"CPU time: user ({NUMBER}) sys ({NUMBER}) ", log, re.M)
    if not match:
        raise FlowError("no stage timing line in the log")
    hours, minutes, seconds, user, system = match.groups()
    wall = int(hours or 0) * 3600 + int(minutes) * 60 + float(seconds)
    return wall, float(user) + float(system)


def corner_section(log):
    """Lines between the markers that flow/corner_report.tcl prints."""
    match = re.search(r"^corner report begin$(.*?)^corner report end$", log, re.M | re.S)
    if not match:
        raise FlowError("no corner report in the final-report log")
    return match.group(1).splitlines()


def time_unit(lines):
    for line in lines:
        match = re.fullmatch(r"\s*time 1(fs|ps|ns|us|s)\s*", line)
        if match:
            return TIME_UNITS[match.group(1)]
    raise FlowError("no time unit in the corner report")


def clock_periods_ns(lines):
    """Periods from report_clock_properties, in ns."""
    scale = time_unit(lines) / 1e-9
    header = next((index for index, line in enumerate(lines) if re.match(r"\s*Clock\s+Period\s+Waveform", line)), None)
    if header is None:
        raise FlowError("no clock table in the corner report")
    periods = {}
    for line in lines[header + 2:]:
        fields = line.split()
        if len(fields) != 4:
            break
        try:
            periods[fields[0]] = float(fields[1]) * scale
        except ValueError:
            raise FlowError(f"unparsed clock line: {line.strip()}") from None
    if not periods:
        raise FlowError("empty clock table in the corner report")
    return periods


def worst_slacks_ns(lines):
    """Worst slack of each corner and check, from lines in seconds."""
    slacks = {}
    for line in lines:
        if not line.startswith("corner "):
            continue
        match = re.fullmatch(rf"corner (\S+) (setup|hold) slack ({NUMBER})", line.strip())
        if not match:
            raise FlowError(f"unparsed slack line: {line.strip()}")
        key = (match.group(1), match.group(2))
        slack = float(match.group(3)) * 1e9
        slacks[key] = min(slack, slacks.get(key, slack))
    return slacks


def derate_pct(lines):
    """Smaller of the late and early derates measured on the worst register paths."""
    ratios = {}
    for line in lines:
        if not line.startswith("derate "):
            continue
        match = re.fullmatch(rf"derate (setup|hold) \S+ \S+ arrival {NUMBER} without {NUMBER} ratio ({NUMBER})",
                             line.strip())
        if not match:
            raise FlowError(f"unparsed derate line: {line.strip()}")
        ratios[match.group(1)] = float(match.group(2))
    if set(ratios) != {"setup", "hold"}:
        raise FlowError("the corner report lacks a late or an early derate")
    return min((ratios["setup"] - 1) * 100, (1 - ratios["hold"]) * 100)


def figures(route_log, report_log):
    """Every figure of the bench, or FlowError naming the first one missing."""
    lines = corner_section(report_log)
    periods = clock_periods_ns(lines)
    for name, period in CLOCK_PERIODS_NS.items():
        if name not in periods:
            raise FlowError(f"clock {name} is not in the flow's report")
        if abs(periods[name] - period) > 1e-6:
            raise FlowError(f"clock {name} runs at {periods[name]:g} ns in the flow, not {period:g} ns")
    slacks = worst_slacks_ns(lines)
    result = {f"period_{name}_ns": periods[name] for name in CLOCK_PERIODS_NS}
    result["violations"] = route_violations(route_log)
    for check in ("setup", "hold"):
        for corner in CORNERS:
            if (corner, check) not in slacks:
                raise FlowError(f"no {check} slack at the {corner} corner")
            result[f"{check}_slack_{corner}_ns"] = slacks[(corner, check)]
    result["derate_pct"] = derate_pct(lines)
    return result


def cpu_minutes(usage):
    """User and system time from a getrusage result, in minutes."""
    return (usage.ru_utime + usage.ru_stime) / 60


def run_flow(work, threads):
    """Stock ORFS from its own folder, through the final report, into work."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the flow")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"missing tool {tool}")
    work.mkdir(parents=True, exist_ok=True)
    command = ["make", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={threads}", "finish"]
    say(f"flow: {' '.join(command)} in {flow_home}")
    with open(work / "make.log", "w") as log:
        process = subprocess.Popen(command, cwd=flow_home, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True, errors="replace")
        for line in process.stdout:
            log.write(line)

            # report each stage from the flow's own timing table
            stage = re.match(r"(\d_\w+)\s+(\d+)\s+\d+(?:\s|$)", line)
            if stage:
                say(f"flow: {stage.group(1)} took {stage.group(2)} s")
        returncode = process.wait()
    if returncode != 0:
        raise FlowError(f"the flow stopped with exit code {returncode}, see {work / 'make.log'}")


def read_text(path):
    if not path.is_file():
        raise FlowError(f"no {path}")
    return path.read_text(errors="replace")


def read_logs(work):
    logs = work.joinpath("logs", *STAGE_FOLDERS)
    return [read_text(logs / name) for name in ("5_2_route.log", "6_report.log")]


def report_stage_times(work):
    """Print the wall and CPU time of every stage log, in the flow's order."""
    logs = sorted(work.joinpath("logs", *STAGE_FOLDERS).glob("[0-9]_*.log"))
    if not logs:
        raise FlowError("no stage logs in the run folder")
    for path in logs:
        try:
            wall, cpu = stage_times(read_text(path))
        except FlowError as error:
            raise FlowError(f"{error}: {path.name}") from None
        say(f"stage {path.stem}: {wall:.0f} s wall, {cpu:.0f} s CPU")


def read_synthesis_report(work):
    return read_text(work.joinpath("reports", *STAGE_FOLDERS, "synth_stat.txt"))


def main(argv=None):
    parser = argparse.ArgumentParser(description="stock ORFS flow of the logic, with its routed figures")
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR or build/flow)")
    parser.add_argument("--parse", action="store_true", help="read the figures of an earlier run only")
    parser.add_argument("--threads", type=int, default=THREADS, help=f"threads of the flow (default {THREADS})")
    arguments = parser.parse_args(argv)

    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    work = folder / "orfs"
    try:
        # flow
        start = time.time()
        if not arguments.parse:
            if arguments.threads < 1:
                raise FlowError(f"{arguments.threads} threads")
            run_flow(work, arguments.threads)
        wall = time.time() - start
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        report_stage_times(work)

        # figures
        result = figures(*read_logs(work))
        result["cells"] = synthesis_cells(read_synthesis_report(work))
        for name, value in result.items():
            say(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.4f}")

        # user and system time of every process the flow ran
        if not arguments.parse:
            say(f"threads = {arguments.threads}")
            say(f"wall_minutes = {wall / 60:.1f}")
            say(f"cpu_minutes = {cpu_minutes(usage):.1f}")
    except FlowError as error:
        say(f"flow bench error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
