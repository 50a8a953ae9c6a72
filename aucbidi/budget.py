# Link budget

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import skrf
from scipy.special import ndtr

from aucbidi import channel, fit

UI = fit.UI
GRID = fit.GRID
STEP = fit.STEP
TARGET_BER = 1e-12
NOISE_RMS = 2e-3
RANDOM_JITTER_RMS = 0.5e-12
DUTY_CYCLE_ERROR = 3e-12

# Sampling phases a UI, the bathtub's half-width, voltage bin and the noise kernel's reach
PHASES = 256
WINDOW_UI = 0.75
VOLT_BIN = 50e-6
KERNEL_SIGMAS = 12
NEGLIGIBLE = 1e-20

# Channel sweep from DC in 62.5 MHz steps to 256 GHz, where the ladder's S21 is below 1e-29.
# The mixed-mode conversion loses its precision on a wider sweep.
SWEEP_STEP_HZ = 62.5e6
SWEEP_POINTS = 4097


class BudgetError(RuntimeError):
    pass


def say(text):
    print(f"budget: {text}", flush=True)


# Channel

def channel_network(freqs):
    """Mixed-mode 2-port of the 12 mm line alone, Sdd at 100 ohm, from the RLGC values of aucbidi.channel."""
    network = channel.differential_network(freqs)
    network.se2gmm(p=2)
    frequency = skrf.Frequency.from_f(np.asarray(freqs, dtype=float), unit="Hz")
    return skrf.Network(frequency=frequency, s=network.s[:, :2, :2], z0=network.z0[:, :2], name="stripline_12mm_dd")


def sweep():
    return np.arange(SWEEP_POINTS) * SWEEP_STEP_HZ


def network_pulse(network, ui=UI, step=STEP, length=41 * UI):
    """Pulse response of S21 to a one-UI unit pulse, from a uniform sweep that starts at DC."""
    freqs = network.frequency.f
    spacing = freqs[1] - freqs[0] if freqs.size > 1 else 0.0
    if freqs.size < 64 or freqs[0] != 0 or not np.allclose(np.diff(freqs), spacing, rtol=1e-9, atol=0):
        raise BudgetError("the pulse needs a uniform sweep of 64 or more points from DC")
    transfer = network.s[:, 1, 0]
    if not np.all(np.isfinite(transfer)):
        raise BudgetError("S21 holds a non-finite value")

    # Integrate the impulse response to a step, at half a sample to centre each sum
    points = 2 * (freqs.size - 1)
    period = 1 / spacing
    interval = period / points
    impulse = np.fft.irfft(transfer, points) / interval
    steps = np.cumsum(impulse) * interval - 0.5 * impulse * interval
    if length + ui > period / 2:
        raise BudgetError(f"a sweep step of {spacing:.3g} Hz repeats the response every {period:.3g} s, too soon")

    # Difference the step over one UI on the output grid
    times = np.arange(int(round(length / step)) + 1) * step
    grid = np.arange(points) * interval
    rise = np.interp(times, grid, steps)
    fall = np.interp(times - ui, grid, steps, left=0.0)
    return Pulse(step, rise - fall)


# Pulses

@dataclass(frozen=True)
class Pulse:
    """Samples at n * step from t = 0, linear between them and zero outside."""
    step: float
    values: np.ndarray

    @property
    def span(self):
        return self.step * (len(self.values) - 1)

    def at(self, times):
        grid = np.arange(len(self.values)) * self.step
        return np.interp(times, grid, self.values, left=0.0, right=0.0)


def symbol_pulse(step_table, step=STEP, ui=UI):
    """Pulse of one symbol of +1 (a drive of +1/2 for one UI), as the model builds it from a step.

    The table is the response to a whole rising edge, held at its last point, so
    a symbol's pulse is half its change over one UI and ends one UI after it.
    """
    table = np.asarray(step_table, dtype=float)
    shift = int(round(ui / step))
    held = np.concatenate([table, np.full(shift, table[-1])])
    earlier = np.concatenate([np.zeros(shift), held[:-shift]])
    return Pulse(step, 0.5 * (held - earlier))


# Parameters of a corner

def load(path):
    """Read a parameter file of the fit and check what the budget relies on."""
    try:
        values = fit.read_params(path)
    except fit.FitError as error:
        raise BudgetError(str(error)) from None
    if abs(values["ui"][0] - UI) > 1e-16 or values["grid"][0] != GRID:
        raise BudgetError(f"{path}: ui {values['ui'][0]:g} and grid {values['grid'][0]:g}, the budget is for "
                          f"{UI:g} and {GRID}")
    for name in ("sum_gain", "sum_pole", "sum_offset", "offset_sigma", "buffer_delay", "copy_delay", "skew"):
        if values[name].size != 1:
            raise BudgetError(f"{path}: {name} needs one value")
    if values["sum_gain"][0] <= 0 or values["sum_pole"][0] <= 0:
        raise BudgetError(f"{path}: sum_gain and sum_pole must be positive")
    codes = values["replica_codes"]
    if codes.size < 2 or np.any(np.diff(codes) <= 0):
        raise BudgetError(f"{path}: replica_codes must rise, two or more")
    trims = values["trim_codes"]
    if trims.size < 2 or np.any(np.diff(trims) <= 0):
        raise BudgetError(f"{path}: trim_codes must rise, two or more")
    return values


def single_pole(values, table):
    """Summing gain and pole on a table, with the model's discretisation."""
    return fit.lowpass(values["sum_gain"][0] * np.asarray(table, dtype=float), STEP, values["sum_pole"][0])


def replica_step(values, code):
    """Replica step at a code, linear between the two measured codes around it (carried on past the ends)."""
    codes = values["replica_codes"].astype(int)
    below = 0
    while below < codes.size - 2 and code > codes[below + 1]:
        below += 1
    weight = (code - codes[below]) / (codes[below + 1] - codes[below])
    return (1 - weight) * values[f"replica_step_{codes[below]}"] + weight * values[f"replica_step_{codes[below + 1]}"]


def far_step(values):
    """Far launch through the line at the slicer input, both ends at this corner."""
    return single_pole(values, values["through_step"])


def echo_step(values, replica_code, tap_code):
    """Own launch at the slicer input after the replica and the delayed echo tap."""
    own = single_pole(values, values["pad_step"]) + tap_code * values["tap_step"]
    return own - single_pole(values, replica_step(values, replica_code))


def eye_centre(step_table):
    """Middle of the points where the far pulse is within 2 % of its peak, as the model's clock buffer takes it."""
    table = np.asarray(step_table, dtype=float)
    pulse = table - np.concatenate([np.zeros(GRID), table[:-GRID]])
    peak = pulse.max()
    if peak <= 0:
        raise BudgetError("the far pulse has no positive peak")
    near = np.flatnonzero(pulse >= 0.98 * peak)
    return 0.5 * (near[0] + near[-1]) * STEP


def sampling_instant(values, step_table):
    """The model's far sampling instant, on the grid, with both ends at this corner."""
    delay = eye_centre(step_table) + values["buffer_delay"][0] - values["copy_delay"][0]
    return np.floor(delay / STEP + 0.5) * STEP


def trim_step(values):
    """Largest threshold change of one trim code between the measured codes."""
    slopes = np.diff(values["trim_threshold"]) / np.diff(values["trim_codes"])
    return float(np.max(np.abs(slopes)))


def worst_echo(values, replica_code, tap_code):
    """Peak distortion of the residual echo, worst over the sixteen grid phases (V)."""
    pulse = symbol_pulse(echo_step(values, replica_code, tap_code)).values
    return float(max(np.abs(pulse[phase::GRID]).sum() for phase in range(GRID)))


def best_codes(values):
    """Replica and tap codes with the least worst-phase echo."""
    found = [(worst_echo(values, code, tap), code, tap) for code in range(32) for tap in range(-16, 16)]
    _, code, tap = min(found)
    return code, tap


# Statistical eye

@dataclass
class Eye:
    phases: np.ndarray
    bathtubs: np.ndarray
    echo_phases: np.ndarray
    widths: np.ndarray
    heights: np.ndarray
    centres: np.ndarray
    offset: float
    ber: float
    worst: int = 0
    levels: np.ndarray = field(default=None)
    height_curve: np.ndarray = field(default=None)

    @property
    def width(self):
        return float(self.widths[self.worst])

    @property
    def width_ui(self):
        return self.width / UI

    @property
    def height(self):
        return float(np.min(self.heights))

    @property
    def bathtub(self):
        return self.bathtubs[self.worst]


def cursors(pulse, instants, ui=UI):
    """Cursors of a pulse at each instant and whole UI from it; columns are earlier bits first."""
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    low = int(np.floor((0 - instants.max()) / ui)) - 1
    high = int(np.ceil((pulse.span - instants.min()) / ui)) + 1
    shifts = np.arange(low, high + 1)
    return shifts, pulse.at(instants[:, None] + shifts[None, :] * ui)


def distribution(rows, bins, middle):
    """Distribution on the voltage bins of the sum of +-c for each c of a row, equally likely."""
    result = np.zeros((rows.shape[0], bins))
    for index, row in enumerate(rows):
        pdf = np.zeros(bins)
        pdf[middle] = 1.0
        for shift in np.round(row / VOLT_BIN).astype(int):
            if shift == 0:
                continue
            shift = abs(shift)
            moved = np.zeros(bins)
            moved[shift:] += pdf[:-shift]
            moved[:-shift] += pdf[shift:]
            pdf = 0.5 * moved
        result[index] = pdf
    return result


def noise_kernel(sigma):
    if sigma <= 0:
        return np.ones(1)
    reach = int(np.ceil(KERNEL_SIGMAS * sigma / VOLT_BIN))
    centres = np.arange(-reach, reach + 1) * VOLT_BIN
    upper = np.abs(centres) + VOLT_BIN / 2
    lower = np.maximum(np.abs(centres) - VOLT_BIN / 2, 0)

    # Take each bin's mass from the far tail, so that small masses keep their precision
    mass = ndtr(-lower / sigma) - ndtr(-upper / sigma)
    mass[centres == 0] = 1 - 2 * ndtr(-VOLT_BIN / 2 / sigma)
    return mass / mass.sum()


def tails(pdf):
    """P(X < edge) and P(X > edge) at every bin edge, each summed from its own tail."""
    below = np.concatenate([[0.0], np.cumsum(pdf)])
    above = np.concatenate([np.cumsum(pdf[::-1])[::-1], [0.0]])
    return below, above


def jitter_weights(phases, shifts, sigma):
    """Matrix W with W @ f the mean of f at each phase plus a shift (equally likely) plus a normal jitter.

    f is taken as linear between the phases and constant beyond the first and last.
    """
    phases = np.asarray(phases, dtype=float)
    count = phases.size
    weights = np.zeros((count, count))
    for shift in shifts:
        centre = phases + shift
        if sigma <= 0:
            place = np.clip(np.interp(centre, phases, np.arange(count)), 0, count - 1)
            left = np.minimum(np.floor(place).astype(int), count - 2)
            fraction = place - left
            rows = np.arange(count)
            np.add.at(weights, (rows, left), 1 - fraction)
            np.add.at(weights, (rows, left + 1), fraction)
            continue

        # Normal mass and first moment over each segment
        start = (phases[:-1][None, :] - centre[:, None]) / sigma
        stop = (phases[1:][None, :] - centre[:, None]) / sigma
        mass = np.where(start > 0, ndtr(-start) - ndtr(-stop), ndtr(stop) - ndtr(start))
        density = (np.exp(-0.5 * start ** 2) - np.exp(-0.5 * stop ** 2)) / np.sqrt(2 * np.pi)
        width = np.diff(phases)[None, :]
        right = ((centre[:, None] - phases[:-1][None, :]) * mass + sigma * density) / width
        right = np.clip(right, 0, mass)
        weights[:, :-1] += mass - right
        weights[:, 1:] += right
        weights[:, 0] += ndtr((phases[0] - centre) / sigma)
        weights[:, -1] += ndtr((centre - phases[-1]) / sigma)
    return weights / len(shifts)


def opening(axis, ber, target, start):
    """Span of axis around index start where ber stays at or below target, edges interpolated in log."""
    if ber[start] > target:
        return 0.0, axis[start], axis[start]
    bad = np.flatnonzero(ber > target)
    if bad.size == 0 or bad.min() > start or bad.max() < start:
        raise BudgetError("the opening reaches the end of the range swept, so its edge is not found")
    left = bad[bad < start].max()
    right = bad[bad > start].min()

    def edge(outer, inner):
        high, low = np.log10(ber[outer]), np.log10(max(ber[inner], NEGLIGIBLE))
        fraction = (high - np.log10(target)) / (high - low)
        return axis[outer] + fraction * (axis[inner] - axis[outer])

    lower, upper = edge(left, left + 1), edge(right, right - 1)
    return upper - lower, lower, upper


def statistical_eye(far, centre, echo=None, echo_phases=(0.0,), noise=NOISE_RMS, random_jitter=RANDOM_JITTER_RMS,
                    duty_cycle=DUTY_CYCLE_ERROR, offset=0.0, ber=TARGET_BER, ui=UI, window=WINDOW_UI,
                    phases_per_ui=PHASES):
    """Bathtub, width and height at ber of the far pulse sampled around centre, worst over the echo phases.

    The far bit is the cursor at the sampling instant, every other far bit and
    every own bit (through the echo pulse, at each echo phase) is +1 or -1 with
    equal chance and independent, the noise is normal at the slicer input, and
    the jitter of the sampling instant is a dual Dirac of duty_cycle peak to
    peak with a normal random part. The decision threshold sits offset above
    the eye's middle. The data are symmetric, so an offset below it gives the
    same eye.
    """
    for name, value in (("noise", noise), ("random_jitter", random_jitter), ("duty_cycle", duty_cycle),
                        ("offset", offset)):
        if not np.isfinite(value) or value < 0:
            raise BudgetError(f"{name} must be finite and not negative, not {value!r}")
    if not 0 < ber < 0.5:
        raise BudgetError(f"target BER {ber!r} is out of range")
    echo_phases = np.atleast_1d(np.asarray(echo_phases, dtype=float))
    delta = ui / phases_per_ui
    half = int(round(window * phases_per_ui))
    phases = np.arange(-half, half + 1) * delta
    instants = centre + phases

    # Far cursors, the main one at the instant
    shifts, far_rows = cursors(far, instants, ui)
    main = far_rows[:, shifts == 0][:, 0]
    others = far_rows[:, shifts != 0]

    # Own echo at each instant and echo phase; the echo repeats every UI
    echo_rows = None
    if echo is not None:
        _, echo_rows = cursors(echo, centre + np.arange(phases_per_ui) * delta, ui)
        lag = np.round(echo_phases / delta).astype(int)
        if np.any(np.abs(lag * delta - echo_phases) > 1e-3 * delta):
            raise BudgetError("echo phases must fall on the budget's phase grid")

    # Voltage bins wide enough for every sum
    reach = np.abs(others).sum(axis=1).max() + np.abs(main).max()
    if echo_rows is not None:
        reach += np.abs(echo_rows).sum(axis=1).max()
    reach += KERNEL_SIGMAS * noise + offset + 8 * VOLT_BIN
    middle = int(np.ceil(reach / VOLT_BIN))
    bins = 2 * middle + 1
    edges = (np.arange(bins + 1) - middle - 0.5) * VOLT_BIN

    # Far distribution with noise at each instant, and the echo's at each phase
    kernel = noise_kernel(noise)
    far_pdf = np.array([np.convolve(row, kernel, mode="same") for row in distribution(others, bins, middle)])
    if echo_rows is None:
        echo_pdf = np.zeros((1, bins))
        echo_pdf[0, middle] = 1.0
        lag = np.zeros(1, dtype=int)
        echo_index = np.zeros((phases.size, 1), dtype=int)
    else:
        echo_pdf = distribution(echo_rows, bins, middle)
        echo_index = (np.arange(-half, half + 1)[:, None] + lag[None, :]) % phases_per_ui

    # Error chance at each instant without jitter: a one read low or a zero read high
    far_tails = [tails(pdf) for pdf in far_pdf]
    echo_support = [np.flatnonzero(pdf > 0) for pdf in echo_pdf]

    def error_chance(index, echo_row, threshold):
        below, above = far_tails[index]
        support = echo_support[echo_row]
        levels = (support - middle) * VOLT_BIN
        weight = echo_pdf[echo_row, support]
        low = np.interp(threshold - main[index] - levels, edges, below)
        high = np.interp(threshold + main[index] - levels, edges, above)
        return 0.5 * (low @ weight) + 0.5 * (high @ weight)

    def error_curve(index, echo_row):
        # Same at every bin edge as threshold, the echo added by direct convolution
        below, above = far_tails[index]
        support = echo_support[echo_row]
        weight = echo_pdf[echo_row, support[0]:support[-1] + 1]
        lowest, highest = support[0] - middle, support[-1] - middle

        def spread(values, before, after):
            padded = np.concatenate([np.full(highest, before), values, np.full(-lowest, after)])
            return np.convolve(padded, weight, mode="valid")

        low = spread(below, 0.0, 1.0)
        high = spread(above, 1.0, 0.0)
        shift = main[index] / VOLT_BIN
        return 0.5 * np.interp(np.arange(bins + 1) - shift, np.arange(bins + 1), low, left=0.0, right=1.0) + \
            0.5 * np.interp(np.arange(bins + 1) + shift, np.arange(bins + 1), high, left=1.0, right=0.0)

    plain = np.array([[error_chance(index, echo_index[index, column], offset) for column in range(lag.size)]
                      for index in range(phases.size)])

    # Spread over the sampling jitter
    weights = jitter_weights(phases, (-duty_cycle / 2, duty_cycle / 2), random_jitter)
    bathtubs = (weights @ plain).T
    search = phases.size // 2 - phases_per_ui // 2
    found = []
    for bathtub in bathtubs:
        best = search + int(np.argmin(bathtub[search:search + phases_per_ui]))
        width, lower, upper = opening(phases, bathtub, ber, best)
        found.append((width, 0.5 * (lower + upper) if width > 0 else phases[best]))
    widths = np.array([item[0] for item in found])
    centres = np.array([item[1] for item in found])

    # Vertical opening at each echo phase's own eye centre, over the jitter too
    heights, curves = [], []
    for column in range(lag.size):
        row = int(np.argmin(np.abs(phases - centres[column])))
        near = np.flatnonzero(weights[row] > NEGLIGIBLE)
        curve = np.zeros(bins + 1)
        for index in near:
            curve += weights[row, index] * error_curve(index, echo_index[index, column])
        height, _, _ = opening(edges, curve, ber, middle)
        heights.append(height)
        curves.append(curve)
    heights = np.array(heights)
    worst = int(np.argmin(widths))
    return Eye(phases=phases, bathtubs=bathtubs, echo_phases=echo_phases, widths=widths, heights=heights,
               centres=centres, offset=offset, ber=ber, worst=worst, levels=edges,
               height_curve=curves[int(np.argmin(heights))])


# Budget of a corner

@dataclass
class Budget:
    path: Path
    replica_code: int
    tap_code: int
    far: Pulse
    echo: Pulse
    instant: float
    centre: float
    offset: float
    eye: Eye
    echo_mv: float
    line_loss_db: float
    line_pulse_peak: float

    def figures(self):
        return {
            "margin_ui": self.eye.width_ui,
            "budget_eye_mv": self.eye.height * 1e3,
            "budget_centre_ui": (self.centre + self.eye.centres[self.eye.worst] - self.instant) / UI,
            "budget_main_cursor_mv": float(self.far.at(self.instant)) * 1e3,
            "budget_echo_mv": self.echo_mv,
            "budget_offset_mv": self.offset * 1e3,
            "budget_line_sdd21_db": self.line_loss_db,
            "budget_line_pulse_peak": self.line_pulse_peak,
        }


def line_figures():
    """Sdd21 at 8 GHz (dB) and the line's pulse peak over the incident pulse, from the RLGC values."""
    network = channel_network(sweep())
    loss = 20 * np.log10(abs(network.s[np.argmin(abs(network.frequency.f - channel.NYQUIST_HZ)), 1, 0]))
    pulse = network_pulse(network)
    return float(loss), float(pulse.values.max())


def budget(path, replica_code=None, tap_code=None, noise=NOISE_RMS, random_jitter=RANDOM_JITTER_RMS,
           duty_cycle=DUTY_CYCLE_ERROR, ber=TARGET_BER):
    """Statistical eye of a corner's fitted model at its replica and tap codes (the least echo when not given)."""
    values = load(path)
    if replica_code is None or tap_code is None:
        replica_code, tap_code = best_codes(values)
    if not 0 <= replica_code <= 31 or not -16 <= tap_code <= 15:
        raise BudgetError(f"replica code {replica_code} or tap code {tap_code} out of range")

    # Pulses at the slicer input
    far_table = far_step(values)
    far = symbol_pulse(far_table)
    echo = symbol_pulse(echo_step(values, replica_code, tap_code))
    centre = eye_centre(far_table)
    instant = sampling_instant(values, far_table)
    offset = trim_step(values)

    # Eye over every grid phase of the own launch
    eye = statistical_eye(far, centre, echo, np.arange(GRID) * STEP, noise, random_jitter, duty_cycle, offset, ber)
    loss, line_pulse = line_figures()
    return Budget(Path(path), replica_code, tap_code, far, echo, instant, centre, offset, eye,
                  worst_echo(values, replica_code, tap_code) * 1e3, loss, line_pulse)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aucbidi.budget",
                                     description="Statistical eye and bathtub of the model at one corner's fitted "
                                                 "parameters (a model estimate).")
    parser.add_argument("params", type=Path, help="parameter file written by aucbidi.fit")
    parser.add_argument("--replica-code", type=int, help="replica code (default: least worst-phase echo)")
    parser.add_argument("--tap-code", type=int, help="echo tap code (default: least worst-phase echo)")
    arguments = parser.parse_args(argv)
    if (arguments.replica_code is None) != (arguments.tap_code is None):
        parser.error("give both codes or neither")

    say(f"{arguments.params}: noise {NOISE_RMS * 1e3:g} mV rms, random jitter {RANDOM_JITTER_RMS * 1e12:g} ps rms, "
        f"duty-cycle error {DUTY_CYCLE_ERROR * 1e12:g} ps, BER {TARGET_BER:g}")
    result = budget(arguments.params, arguments.replica_code, arguments.tap_code)
    say(f"replica code {result.replica_code}, tap code {result.tap_code}, worst echo phase "
        f"{result.eye.echo_phases[result.eye.worst] / STEP:.0f} of {GRID}")
    for name, value in result.figures().items():
        print(f"{name} = {value:.4g}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BudgetError as error:
        print(f"budget: error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
