# Model bench

import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from aucbidi import fit, lane, measure

ROOT = Path(__file__).resolve().parent.parent
BUILD_JOBS = 2
# ngspice runs and Verilator jobs that a bench keeps going at once
MOST_AT_ONCE = 4
STUCK_LANE = 5
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$|^0x[0-9a-fA-F]+$")


class ModelError(RuntimeError):
    pass


def say(text):
    print(f"model: {text}", flush=True)


def require_tools(*names):
    missing = [name for name in names if shutil.which(name) is None]
    if missing:
        raise ModelError(f"missing tool: {', '.join(missing)}")


# Build

def model_sources(root=ROOT):
    """Options and files of model/files.f."""
    listing = Path(root) / "model/files.f"
    if not listing.is_file():
        raise ModelError(f"missing {listing}, so the model is not built")
    options = []
    for line in listing.read_text().splitlines():
        line = line.split("//")[0].strip()
        if not line:
            continue
        if line.startswith("-"):
            options += line.split()
            continue
        path = Path(root) / line
        if not path.is_file():
            raise ModelError(f"model/files.f names {line}, which does not exist")
        options.append(str(path))
    return options


def sources(root=ROOT):
    """The model's options and files, then the logic's sources."""
    options = model_sources(root)
    logic = sorted((root / "rtl").glob("*.sv"))
    if not logic:
        raise ModelError("rtl/ holds no SystemVerilog, so the logic is not built")
    return options + [str(path) for path in logic]


def build(top, folder, root=ROOT, jobs=BUILD_JOBS, optimise=True):
    """Build one testbench top of model/ with the model and the logic in Verilator.

    Without optimise the C++ is compiled at -O0, which saves about a quarter of
    the build and runs the model about ten times slower, so it suits short runs.
    """
    require_tools("verilator")
    bench = root / "model" / f"{top}.sv"
    if not bench.is_file():
        raise ModelError(f"missing {bench}, so the model is not built")
    folder = Path(folder)
    objects = folder / "obj"
    if objects.exists():
        shutil.rmtree(objects)
    folder.mkdir(parents=True, exist_ok=True)
    command = ["verilator", "--binary", "--timing", "-j", str(jobs), "--top-module", top,
               "-Wno-fatal", "-Wno-lint", "-Wno-style", "-o", top, *sources(root), str(bench),
               "--Mdir", str(objects)]
    if not optimise:
        command += ["-MAKEFLAGS", "OPT_FAST=-O0 OPT_GLOBAL=-O0"]
    executable = objects / top

    # build in this bench's own folder
    start = time.monotonic()
    result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "build.log").write_text(result.stdout)
    if result.returncode != 0 or not executable.is_file():
        tail = "\n".join(result.stdout.splitlines()[-15:])
        raise ModelError(f"Verilator build of {top} failed (exit {result.returncode}), see "
                         f"{folder / 'build.log'}\n{tail}")
    say(f"built {top} in {time.monotonic() - start:.0f} s")
    return executable


# Runs

def parse_figures(text, source):
    """Every 'name = number' line; a line of that shape without a number is an error."""
    found = {}
    for line in text.splitlines():
        if line.startswith(("tb_", "- ", "%")) or "=" not in line:
            continue
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match[1], match[2]
        if not NUMBER.match(value):
            raise ModelError(f"{source}: cannot read {line.strip()!r}")
        found[name] = int(value, 16) if value.startswith("0x") else float(value)
    return found


def run(executable, name, plusargs, folder):
    """Run a testbench binary in its own folder; returns its figures and CPU seconds."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    command = [str(executable), *plusargs]
    (folder / "command").write_text(" ".join(command) + "\n")
    start = os.times()
    result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    finish = os.times()
    (folder / "run.log").write_text(result.stdout)
    seconds = (finish.children_user - start.children_user) + (finish.children_system - start.children_system)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-10:])
        raise ModelError(f"run {name} failed (exit {result.returncode}), see {folder / 'run.log'}\n{tail}")
    return parse_figures(result.stdout, folder / "run.log"), seconds


def figure(figures, name, source):
    if name not in figures:
        raise ModelError(f"run {source} printed no {name}")
    return figures[name]


def measure_and_fit(corner, header, netlist, folder, workers=None):
    """Measure the transistor blocks at the corner and write the parameter file.

    The fit runs three ngspice processes at once unless AUCBIDI_FIT_WORKERS says
    otherwise, for a machine shared with other runs, and never more than four.
    """
    if workers is None:
        text = os.environ.get("AUCBIDI_FIT_WORKERS", "3")
        if not text.isdigit() or not 1 <= int(text) <= MOST_AT_ONCE:
            raise ModelError(f"AUCBIDI_FIT_WORKERS must be a whole number from 1 to {MOST_AT_ONCE}, not {text!r}")
        workers = int(text)
    try:
        return fit.fit(corner, header, netlist, Path(folder) / "fit", workers)
    except (fit.FitError, measure.MeasureError) as error:
        raise ModelError(f"fit at {corner}: {error}") from None


def codes_of(figures, source):
    """Codes the logic found for lane 0 of end A."""
    names = {"replica_code": "code_a0", "trim_a": "trim_a_a0", "trim_b": "trim_b_a0",
             "detect_trim": "trim_d_a", "tap_code": "tap_code_a0", "clock_code": "clock_code_a"}
    return {key: int(figure(figures, name, source)) for key, name in names.items()}


def train(params, folder, executable=None, seed=1, mismatch=True):
    """Bring both model ends up with the logic; returns the codes of lane 0 of end A."""
    folder = Path(folder)
    executable = executable or build("tb_model", folder / "tb_model")
    plusargs = ["+run=echo", f"+params={params}", f"+seed={seed}"] + ([] if mismatch else ["+no_mismatch"])
    figures, _ = run(executable, "train", plusargs, folder)
    if figure(figures, "ready_a", "train") != 1 or figure(figures, "ready_b", "train") != 1:
        raise ModelError(f"training on the model did not reach ready; see {folder / 'train' / 'run.log'}")
    return codes_of(figures, "train")


def agreement(params, codes, start, phase, rotation, bits, folder, executable=None):
    """The model's lane on the transistor lane's streams, far start, phase, rotation and codes.

    The far start counts whole UI from the near bit 0 edge.
    """
    folder = Path(folder)
    executable = executable or build("tb_agree", folder / "tb_agree")
    plusargs = [f"+params={params}", f"+code={codes['replica_code']}", f"+tap_code={codes['tap_code']}",
                f"+trim_a={codes['trim_a']}", f"+trim_b={codes['trim_b']}", f"+far_start={start}",
                f"+far_phase={phase}", f"+far_rotation={rotation}", f"+bits={bits}"]
    figures, _ = run(executable, "agree", plusargs, folder)
    return {name: figure(figures, name, "agree") for name in ("eye_height_mv", "bit_errors", "bits", "silent_echo_mv")}


def worst_alignment(params, codes, folder, executable=None):
    """Alignment of near and far PRBS7 and far phase with the smallest model eye."""
    folder = Path(folder)
    executable = executable or build("tb_agree", folder / "tb_agree")
    plusargs = [f"+params={params}", f"+code={codes['replica_code']}", f"+tap_code={codes.get('tap_code', 0)}",
                f"+trim_a={codes.get('trim_a', 0)}", f"+trim_b={codes.get('trim_b', 0)}", "+sweep"]
    figures, _ = run(executable, "sweep", plusargs, folder)
    return (int(figure(figures, "worst_alignment", "sweep")), int(figure(figures, "worst_phase", "sweep")),
            figure(figures, "worst_eye_height_mv", "sweep") * 1e-3)


def report(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}", flush=True)


def main():
    corner, header, netlist, folder = lane.environment()
    require_tools("verilator", "ngspice")
    work = folder / "model"

    # fit the transistor blocks, then build the model with the logic
    say(f"corner {corner}: fitting the blocks")
    params = measure_and_fit(corner, header, netlist, work)
    say(f"parameters in {params}")

    # level the muted launch of both ends leaves at the slicer input, against the data-mode level
    report("mute_shift_mv", abs(fit.FIGURES["mute_shift"]) * 1e3)
    report("mute_level_mv", fit.muted_slicer_level(fit.read_params(params)) * 1e3)
    executable = build("tb_model", work / "tb_model")

    # bring-up with PRBS7, a stuck lane, and the echo with and without the tap
    runs = {"bringup_prbs": ["+run=bringup_prbs"], "stuck": ["+run=stuck", f"+stuck_a={STUCK_LANE}"],
            "echo": ["+run=echo"], "echo_no_tap": ["+run=echo", "+no_tap"]}
    say("runs: " + ", ".join(runs))
    with ThreadPoolExecutor(3) as pool:
        started = {name: pool.submit(run, executable, name, [*plusargs, f"+params={params}", "+seed=1"], work)
                   for name, plusargs in runs.items()}
        results, failures = {}, {}
        for name, job in started.items():
            try:
                results[name] = job.result()
            except ModelError as error:
                failures[name] = error
    for name, (_, seconds) in results.items():
        say(f"run {name}: {seconds:.1f} CPU seconds")
    for name in ("bringup_prbs", "stuck"):
        if name in failures:
            raise failures[name]

    prbs, prbs_seconds = results["bringup_prbs"]
    stuck, _ = results["stuck"]
    report("stuck_flagged", figure(stuck, "stuck_flagged", "stuck"))

    # a link that never trains prints only the time it waited
    if figure(prbs, "ready_a", "bringup_prbs") != 1 or figure(prbs, "ready_b", "bringup_prbs") != 1:
        say(f"the model did not reach ready; see {work / 'bringup_prbs' / 'run.log'}")
        report("calibration_us", figure(prbs, "calibration_us", "bringup_prbs"))
        report("cpu_minutes", measure.cpu_seconds() / 60)
        return

    for name in ("echo", "echo_no_tap"):
        if name in failures:
            raise failures[name]
    echo, _ = results["echo"]
    plain, _ = results["echo_no_tap"]
    codes = codes_of(prbs, "bringup_prbs")
    say(f"lane 0 of end A: code {codes['replica_code']}, trims {codes['trim_a']} and {codes['trim_b']}, "
        f"tap {codes['tap_code']}, detector trim {codes['detect_trim']}")

    # model CPU time per simulated bit, counting every UI of eight bit-lanes
    simulated = figure(prbs, "sim_us", "bringup_prbs") * 1e-6
    per_bit = prbs_seconds / (8 * simulated / fit.UI)

    report("calibration_us", figure(prbs, "calibration_us", "bringup_prbs"))
    report("bit_errors", figure(prbs, "bit_errors", "bringup_prbs"))
    report("bits_each_way", figure(prbs, "bits_each_way", "bringup_prbs"), 8)
    for name, value in codes.items():
        report(name, value)
    report("echo_with_tap_mv", figure(echo, "echo_worst_mv", "echo"))
    report("echo_without_tap_mv", figure(plain, "echo_worst_mv", "echo_no_tap"))
    report("echo_far_pad_mv", figure(echo, "echo_far_pad_mv", "echo"))
    report("model_cpu_seconds_per_bit", per_bit)

    # statistical eye of the fitted model at lane 0's codes, an estimate; imported here, because
    # lane imports this module while fit is still loading
    from aucbidi import budget
    try:
        estimate = budget.budget(params, codes["replica_code"], codes["tap_code"])
    except budget.BudgetError as error:
        raise ModelError(f"budget at {corner}: {error}") from None
    report("margin_ui", estimate.eye.width_ui)
    report("budget_eye_mv", estimate.eye.height * 1e3)
    report("cpu_minutes", measure.cpu_seconds() / 60)


if __name__ == "__main__":
    try:
        main()
    except (ModelError, lane.LaneError, KeyError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
