# Training trace of end A lane 0 from the model

import argparse
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

COLUMNS = ("time_ns", "state", "code", "tap_code", "trim_a", "trim_b", "flag", "lane_flag", "ready")


class TraceError(ValueError):
    pass


def read_trace(path):
    """Rows of a +trace file as a dict of arrays, one row at each change."""
    path = Path(path)
    if not path.is_file():
        raise TraceError(f"no trace file {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].lstrip("# ").split() != list(COLUMNS):
        raise TraceError(f"{path} does not start with the header '# {' '.join(COLUMNS)}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise TraceError(f"{path} line {number}: {len(fields)} fields, expected {len(COLUMNS)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise TraceError(f"{path} line {number}: {error}") from None
    if len(rows) < 2:
        raise TraceError(f"{path} holds fewer than two rows")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) < 0):
        raise TraceError(f"{path}: time runs backwards")
    return {name: table[:, index] for index, name in enumerate(COLUMNS)}


def plot(trace, title, output):
    time = trace["time_ns"] / 1e3
    figure, axes = plt.subplots(4, 1, figsize=(7, 6), dpi=100, sharex=True,
                                gridspec_kw={"height_ratios": (3, 3, 2, 2)})
    axes[0].step(time, trace["code"], where="post", label="replica code")
    axes[0].step(time, trace["tap_code"], where="post", label="tap code")
    axes[0].set_ylabel("code")
    axes[1].step(time, trace["trim_a"], where="post", label="trim a")
    axes[1].step(time, trace["trim_b"], where="post", label="trim b")
    axes[1].set_ylabel("trim (steps)")
    axes[2].step(time, trace["state"], where="post", color="tab:gray")
    axes[2].set_ylabel("STATUS.state")

    # flags as 0 or 1, stacked
    flags = (("ready", "ready"), ("flag", "flag"), ("lane_flag", "lane flag"))
    for row, (name, label) in enumerate(flags):
        axes[3].step(time, 1.5 * row + 0.8 * np.maximum(trace[name], 0), where="post")
    axes[3].set_yticks([1.5 * row + 0.4 for row in range(len(flags))], [label for _, label in flags], fontsize=7)
    axes[3].set_xlabel("time after start (us)")
    for axis in axes:
        axis.grid(alpha=0.3)
    for axis in axes[:2]:
        axis.legend(fontsize=7, loc="upper right")
    figure.suptitle("\n".join(textwrap.wrap(title, 90)), fontsize=9)
    figure.tight_layout()
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=80, pil_kwargs={"optimize": True})
    plt.close(figure)
    return output


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the model's training trace of end A lane 0.")
    parser.add_argument("trace", type=Path, help="file written by the model with +trace=PATH")
    parser.add_argument("--run", required=True,
                        help="the run that wrote the trace, for the title (for example the tb_model command)")
    parser.add_argument("--output", type=Path, required=True)
    arguments = parser.parse_args(argv)

    print(f"plot_training: reading {arguments.trace}", flush=True)
    try:
        trace = read_trace(arguments.trace)
    except TraceError as error:
        print(f"plot_training: error: {error}", file=sys.stderr, flush=True)
        return 1
    title = f"Model training, end A lane 0: {arguments.run}"
    written = plot(trace, title, arguments.output)
    print(f"plot_training: wrote {written} from {len(trace['time_ns'])} rows", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
