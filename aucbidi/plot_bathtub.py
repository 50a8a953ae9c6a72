# Bathtub plot

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from aucbidi import budget

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "tests" / "cases" / "model" / "tt_params.txt"
PLOT_PATH = ROOT / "doc" / "plots" / "bathtub.png"
COMMAND = "python3 -m aucbidi.plot_bathtub"

# Codes the logic finds on the model with these parameters (tb_model +run=echo, seed 1)
REPLICA_CODE = 13
TAP_CODE = -2
FLOOR = 1e-18


def plot(params=PARAMS, path=PLOT_PATH, replica_code=REPLICA_CODE, tap_code=TAP_CODE):
    result = budget.budget(params, replica_code, tap_code)
    eye = result.eye
    figures = result.figures()
    phases = (result.centre + eye.phases - result.instant) / budget.UI

    # Draw every echo phase's bathtub, the worst in colour
    plt.rcParams.update({"font.size": 8})
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.6), dpi=90, gridspec_kw=dict(width_ratios=(3, 2)))
    for index, bathtub in enumerate(eye.bathtubs):
        if index != eye.worst:
            left.semilogy(phases, np.maximum(bathtub, FLOOR), color="0.8", linewidth=0.6)
    left.semilogy(phases, np.maximum(eye.bathtub, FLOOR), color="C0", linewidth=1.4,
                  label=f"worst own-launch phase ({eye.echo_phases[eye.worst] / budget.STEP:.0f}/16 UI)")
    left.axhline(eye.ber, color="C3", linestyle="--", linewidth=0.8, label=f"BER {eye.ber:g}")
    lower = (result.centre + eye.centres[eye.worst] - result.instant) / budget.UI - eye.width_ui / 2
    left.annotate("", (lower, eye.ber * 30), (lower + eye.width_ui, eye.ber * 30),
                  arrowprops=dict(arrowstyle="<->", linewidth=0.8))
    left.text(lower + eye.width_ui / 2, eye.ber * 100, f"{eye.width_ui:.3f} UI", ha="center", fontsize=8)
    left.axvline(0, color="grey", linestyle=":", linewidth=0.8)
    left.set_xlim(phases[0], phases[-1])
    left.set_ylim(FLOOR, 1)
    left.set_xlabel("Sampling phase from the model's instant (UI)")
    left.set_ylabel("Bit error ratio")
    left.legend(loc="lower left", fontsize=7)
    left.grid(True, which="major", linewidth=0.3)

    # Draw the vertical bathtub at the eye centre
    levels = eye.levels * 1e3
    right.semilogy(levels, np.maximum(eye.height_curve, FLOOR), color="C0", linewidth=1.2)
    right.axhline(eye.ber, color="C3", linestyle="--", linewidth=0.8)
    right.axvline(eye.offset * 1e3, color="grey", linestyle=":", linewidth=0.8, label="threshold, one trim step")
    reach = figures["budget_main_cursor_mv"] * 1.6
    right.set_xlim(-reach, reach)
    right.set_ylim(FLOOR, 1)
    right.set_xlabel("Threshold at the slicer input (mV)")
    right.set_title(f"eye height {eye.height * 1e3:.1f} mV at {eye.ber:g}", fontsize=8)
    right.legend(loc="lower left", fontsize=7)
    right.grid(True, which="major", linewidth=0.3)

    # Name the run
    figure.suptitle(f"Statistical eye, model estimate: margin {eye.width_ui:.3f} UI, replica code {replica_code}, "
                    f"tap code {tap_code}", fontsize=9)
    figure.text(0.01, 0.045, "model estimate, typical-corner parameters of tests/cases/model/tt_params.txt, "
                "2 mV rms noise, 0.5 ps RJ, 3 ps DCD", fontsize=7)
    figure.text(0.01, 0.01, f"Regenerate with {COMMAND}", fontsize=7, color="grey")
    figure.tight_layout(rect=(0, 0.07, 1, 0.95))

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)
    plt.close(figure)
    return path, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the budget's bathtub at the typical corner")
    parser.add_argument("--output", type=Path, default=PLOT_PATH)
    arguments = parser.parse_args(argv)
    print(f"computing the budget of {PARAMS.relative_to(ROOT)}", flush=True)
    path, figures = plot(path=arguments.output)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except budget.BudgetError as error:
        print(f"plot_bathtub: error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
