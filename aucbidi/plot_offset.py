# Slicer offset histogram of offset bench runs

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from aucbidi import offset_bench

ROOT = Path(__file__).resolve().parent.parent
LIMIT_MV = 8.0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot slicer offsets before and after trim.")
    parser.add_argument("results", type=Path, nargs="+",
                        help="results.csv of offset bench runs, one a corner")
    parser.add_argument("--output", type=Path, default=ROOT / "doc/plots/offset_histogram.png")
    parser.add_argument("--label", default="signoff sim signoff/aucbidi.toml offset",
                        help="the command that made the runs, for the caption")
    arguments = parser.parse_args(argv)

    # read every corner
    corners = []
    for path in arguments.results:
        print(f"reading {path}")
        corners.append(offset_bench.read_results(path))

    # one panel a corner, both slicers of every seed
    figure, axes = plt.subplots(1, len(corners), figsize=(2.6 * len(corners) + 0.6, 2.8), dpi=100,
                                sharey=True, squeeze=False)
    bins = np.arange(-60, 61, 2.0)
    for axis, (corner, table) in zip(axes[0], corners):
        untrimmed = np.concatenate([table["untrimmed_a_mv"], table["untrimmed_b_mv"]])
        trimmed = np.concatenate([table["trimmed_a_mv"], table["trimmed_b_mv"]])
        axis.hist(np.clip(untrimmed, bins[0], bins[-1]), bins=bins, color="tab:gray", alpha=0.6,
                  label="before trim")
        axis.hist(np.clip(trimmed, bins[0], bins[-1]), bins=bins, color="tab:blue", alpha=0.8,
                  label="after trim")
        for limit in (-LIMIT_MV, LIMIT_MV):
            axis.axvline(limit, color="tab:red", linewidth=0.8)
        axis.set_title(f"{corner}, {table['seed'].size} seeds", fontsize=9)
        axis.set_xlabel("offset at the slicer input (mV)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("slicers", fontsize=8)
    axes[0][0].legend(fontsize=7, loc="upper left")
    figure.suptitle("Slicer offset over the mismatch seeds (schematic), limit 8 mV after trim", fontsize=9)
    figure.text(0.01, 0.01, f"{arguments.label}, drawn by python3 -m aucbidi.plot_offset",
                fontsize=6, color="gray")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.output, dpi=80, pil_kwargs={"optimize": True})
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    main()
