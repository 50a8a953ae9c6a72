# Logic bench

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from aucbidi import measure, model_bench

ROOT = Path(__file__).resolve().parent.parent
PARAMS = "tests/cases/model/tt_params.txt"
JOBS = 2

# Every case of benches/logic/tb_logic.sv with its model knobs. Each latency
# case also rotates both receive words, so that every round-trip offset meets
# several word alignments.
LATENCY_CASES = [(f"latency_{offset:02d}",
                  [f"+latency_a={offset}", f"+rotation_a={offset % 8}",
                   f"+latency_b={(31 - offset) % 32}", f"+rotation_b={(3 * offset) % 8}"])
                 for offset in range(32)]

# The far clock at every offset against end a's four detector phases, which
# lie eight grid steps apart, with both clock codes held where the own
# residual is large until a clock is accepted.
RESIDUAL_CASES = [(f"residual_phase_{phase}", [f"+phase={phase}"]) for phase in range(8)]
CASES = [
    ("bring_up", []),
    ("roles_swapped", []),
    ("same_roles_a", []),
    ("same_roles_a_apart", []),
    ("same_roles_b", []),
    ("late_reset_2us", []),
    ("late_reset_20us", []),
    ("held_in_reset", []),
    ("restart_while_ready", []),
    *LATENCY_CASES,
    ("far_active", ["+active_b=1"]),
    ("far_clock_missing", ["+absent_b=1"]),
    ("own_clock_echo", ["+absent_b=1"]),
    ("own_echo_large", ["+absent_b=1"]),
    *RESIDUAL_CASES,
    ("mode_changes", []),
    ("far_power_down", []),
    ("detector_offset", ["+det_offset_a=0.025"]),
    ("stuck", ["+stuck_a=3"]),
    ("marker_false_clock", []),
    ("marker_long_absence", []),
    ("restart_a_in_slot", []),
    ("restart_b_in_slot", []),
    ("monitor_short_loss", []),
]

VERDICT = re.compile(r"^case (\S+): (PASS|FAIL)(?: (.*))?$")
UNKNOWNS = re.compile(r"^reset_unknowns = (\d+)$")
ASSERTION = re.compile(r"%Error: .*Assertion failed")


class BenchError(RuntimeError):
    pass


def say(text):
    print(text, flush=True)


def require_tools(*names):
    missing = [name for name in names if shutil.which(name) is None]
    if missing:
        raise BenchError(f"missing tools: {', '.join(missing)}")


def rtl_sources(root):
    sources = sorted((Path(root) / "rtl").glob("*.sv"))
    if not any(source.name == "aucbidi_logic.sv" for source in sources):
        raise BenchError(f"no rtl/aucbidi_logic.sv under {root}")
    return sources


def model_options(root):
    """The model's own Verilator options and file list, with the files made absolute."""
    try:
        options = model_bench.model_sources(Path(root))
    except model_bench.ModelError as error:
        raise BenchError(str(error)) from None
    if not any(option.endswith("/link.sv") for option in options):
        raise BenchError("model/files.f has no link.sv")
    return options


def run_tool(command, cwd, log):
    """Run one tool with its output in a log; return the exit code, the output and its CPU seconds."""
    with open(log, "w") as output:
        process = subprocess.Popen(command, cwd=cwd, stdout=output, stderr=subprocess.STDOUT)

        # reap it here to read its own CPU time
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, Path(log).read_text(), usage.ru_utime + usage.ru_stime


def build_bench(root, folder, jobs=1):
    """Build tb_logic with the model and the logic in one Verilator binary."""
    require_tools("verilator")
    root = Path(root)
    folder = Path(folder)
    objects = folder / "obj"
    if objects.exists():
        shutil.rmtree(objects)
    command = ["verilator", "--binary", "--timing", "-j", str(jobs), "--top-module", "tb_logic",
               "-Wno-fatal", "-Wno-lint", "-Wno-style", "--Mdir", str(objects), "-o", "tb_logic",
               *model_options(root), *map(str, rtl_sources(root)), str(root / "benches/logic/tb_logic.sv")]
    start = time.monotonic()
    code, output, _ = run_tool(command, folder, folder / "build.log")
    executable = objects / "tb_logic"
    if code != 0 or not executable.is_file():
        tail = "\n".join(output.splitlines()[-20:])
        raise BenchError(f"Verilator build failed (exit {code}), see {folder / 'build.log'}\n{tail}")
    say(f"built {executable.relative_to(folder)} in {time.monotonic() - start:.0f} s")
    return executable


def parse_verdict(text, name):
    """The case's own verdict line, PASS or FAIL with its reason; none is an error."""
    verdicts = [match for match in map(VERDICT.match, text.splitlines()) if match and match.group(1) == name]
    if not verdicts:
        raise BenchError(f"case {name} printed no verdict")
    if len(verdicts) > 1:
        raise BenchError(f"case {name} printed {len(verdicts)} verdicts")
    verdict = verdicts[0]
    return verdict.group(2) == "PASS", verdict.group(3) or ""


def run_case(executable, name, plusargs, params, folder):
    """Run one case in its own folder and return (passed, reason, CPU seconds)."""
    case_folder = Path(folder) / name
    case_folder.mkdir(parents=True, exist_ok=True)
    command = [str(executable), f"+case={name}", f"+params={params}", *plusargs]
    code, output, seconds = run_tool(command, case_folder, case_folder / "run.log")

    # A model assertion that stops the case is a failed check, not a crash of the bench
    if code != 0:
        assertions = [line.strip() for line in output.splitlines() if ASSERTION.search(line)]
        if assertions:
            return False, f"stopped by a model assertion: {assertions[0]}", seconds
        tail = "\n".join(output.splitlines()[-10:])
        raise BenchError(f"case {name} crashed (exit {code}), see {case_folder / 'run.log'}\n{tail}")
    passed, reason = parse_verdict(output, name)
    return passed, reason, seconds


def parse_unknowns(text):
    counts = [int(match.group(1)) for match in map(UNKNOWNS.match, text.splitlines()) if match]
    if len(counts) != 1:
        raise BenchError(f"the reset test printed {len(counts)} reset_unknowns lines")
    return counts[0]


def run_reset_test(root, folder):
    """Icarus reset test: the count of output bits that are X or Z."""
    require_tools("iverilog", "vvp")
    root = Path(root)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    executable = folder / "reset_test.vvp"
    command = ["iverilog", "-g2012", "-o", str(executable), "-s", "reset_test",
               *map(str, rtl_sources(root)), str(root / "benches/logic/reset_test.sv")]
    code, output, _ = run_tool(command, folder, folder / "reset_build.log")
    if code != 0 or not executable.is_file():
        raise BenchError(f"Icarus build of the reset test failed (exit {code})\n{output}")
    code, output, _ = run_tool(["vvp", "-n", str(executable)], folder, folder / "reset_test.log")
    if code != 0:
        raise BenchError(f"the reset test crashed (exit {code})\n{output}")
    for line in output.splitlines():
        if line.startswith(("unknown:", "in reset:", "after release:")):
            say(f"  {line}")
    return parse_unknowns(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="self-checking logic bench around the model, and the reset test")
    parser.add_argument("--params", default=PARAMS, help="model parameter file, relative to the project")
    parser.add_argument("--cases", help="comma-separated case names (default: every case)")
    parser.add_argument("--jobs", type=int, default=JOBS, help="cases run side by side")
    parser.add_argument("--folder", help="work folder (default: $SIGNOFF_DIR or build/logic)")
    arguments = parser.parse_args(argv)

    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params = (ROOT / arguments.params).resolve()
    cases = CASES
    if arguments.cases:
        wanted = arguments.cases.split(",")
        known = {name for name, _ in CASES}
        unknown = [name for name in wanted if name not in known]
        if unknown:
            raise BenchError(f"unknown cases: {', '.join(unknown)}")
        cases = [case for case in CASES if case[0] in wanted]

    try:
        if not params.is_file():
            raise BenchError(f"no model parameter file {arguments.params}")
        require_tools("verilator", "iverilog", "vvp")

        # self-checking cases
        say(f"logic bench: {len(cases)} cases, parameters {arguments.params}, {arguments.jobs} at a time")
        executable = build_bench(ROOT, folder)
        failed = []
        cpu_seconds = 0.0
        with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
            futures = [(name, pool.submit(run_case, executable, name, plusargs, params, folder / "cases"))
                       for name, plusargs in cases]
            for index, (name, future) in enumerate(futures, 1):
                passed, reason, seconds = future.result()
                cpu_seconds += seconds
                say(f"[{index}/{len(cases)}] {name}: {'PASS' if passed else 'FAIL'}"
                    f"{'' if passed else ' ' + reason} ({seconds:.1f} CPU s)")
                if not passed:
                    failed.append(name)
        if failed:
            say(f"cases failed: {', '.join(failed)}")
        say(f"case CPU time: {cpu_seconds:.0f} s")
        say(f"failures = {len(failed)}")

        # reset test
        say("reset test in Icarus")
        say(f"reset_unknowns = {run_reset_test(ROOT, folder / 'reset')}")
        say(f"cpu_minutes = {measure.cpu_seconds() / 60:.2f}")
    except BenchError as error:
        say(f"logic bench error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
