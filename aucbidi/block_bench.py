# Block benches that the fit also runs

import argparse
import sys

from aucbidi import fit, lane

# Figures each bench must print, as the fit reads them
NEEDED = {
    "clock_buffer": ("delay_ps", "duty_error_ps", "skew_ps", "power_uw"),
    "tx_mux2": ("errors", "copy_delay_ps", "launch_delay_ps", "power_uw"),
    "echo_tap": ("step_mv", "start_ui", "width_ui", "linearity_mv", "zero_code_mv", "power_uw"),
}


class BlockError(RuntimeError):
    pass


def run(name, header, netlist, folder):
    """Run a block deck exactly as the fit does, so that one run serves both, and return its figures."""
    if name == "echo_tap":
        fit.tap_run(folder, header, netlist)
        output = (folder / "echo_tap" / "echo_tap.log").read_text(errors="replace")
        figures = lane.figures_of(output)
        missing = [figure for figure in NEEDED[name] if figure not in figures]
        if missing:
            raise BlockError(f"bench echo_tap printed no {', '.join(missing)}")
        return figures
    return fit.block_figures(folder, name, header, netlist, NEEDED[name])


def main(argv=None):
    parser = argparse.ArgumentParser(description="run a block bench that the model's fit also runs")
    parser.add_argument("name", choices=sorted(NEEDED))
    args = parser.parse_args(argv)
    try:
        corner, header, netlist, folder = lane.environment(BlockError)
        print(f"block: {args.name} at {corner}", flush=True)
        figures = run(args.name, header, netlist, folder)
    except (BlockError, fit.FitError, OSError) as error:
        print(f"block: error: {error}", file=sys.stderr, flush=True)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
