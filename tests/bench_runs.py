# Command bench runs for tests

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def run_bench(module, tmp_path, **changes):
    """Run a command bench as signoff would, with only the given SIGNOFF_ variables set."""
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(changes)
    environment["PYTHONPATH"] = str(ROOT)
    print(f"running {module} with", changes)
    return subprocess.run([sys.executable, "-m", module], cwd=tmp_path, env=environment,
                          capture_output=True, text=True, check=False)


def ready_files(tmp_path, **extra):
    """Header, netlist and run folder settings of a bench at tt, with empty files."""
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return dict(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path),
                SIGNOFF_CORNER="tt", **extra)


def run_measure_deck(tmp_path, lines):
    """Run a known circuit's deck lines in ngspice; returns the exit code and the printed figures."""
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    (tmp_path / "deck.log").write_text(result.stdout + result.stderr)
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    print(f"exit {result.returncode}, figures {figures}", flush=True)
    return result.returncode, figures
