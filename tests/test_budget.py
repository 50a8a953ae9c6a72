# Link budget tests

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf
from scipy.stats import norm

from aucbidi import budget, channel

ROOT = Path(__file__).resolve().parent.parent
TT_PARAMS = ROOT / "tests" / "cases" / "model" / "tt_params.txt"
UI = budget.UI
TAU = 12e-12


def single_pole_network(gain=1.0, pole=1 / (2 * np.pi * TAU)):
    # Sweep to 4 THz, so that the pole's tail cut off there rounds the pulse's corners by well under 1 %
    freqs = np.arange(65537) * budget.SWEEP_STEP_HZ
    s = np.zeros((freqs.size, 2, 2), dtype=complex)
    s[:, 1, 0] = s[:, 0, 1] = gain / (1 + 1j * freqs / pole)
    return skrf.Network(frequency=skrf.Frequency.from_f(freqs, unit="Hz"), s=s, z0=100)


def single_pole_pulse(times, tau=TAU, ui=UI):
    times = np.asarray(times)
    inside = 1 - np.exp(-np.clip(times, 0, None) / tau)
    after = (np.exp(ui / tau) - 1) * np.exp(-times / tau)
    return np.where(times < 0, 0.0, np.where(times < ui, inside, after))


def flat_pulse(levels, step=UI / 256):
    """Pulse holding levels[k] over UI k, with a ramp of one step between them."""
    per_ui = int(round(UI / step))
    return budget.Pulse(step, np.concatenate([np.full(per_ui, level) for level in levels] + [[0.0]]))


# Channel and pulses

def test_differential_network_matches_one_leg():
    freqs = np.array([1e9, 8e9])
    network = budget.channel_network(freqs)
    print(f"Sdd21 at 8 GHz {20 * np.log10(abs(network.s[1, 1, 0])):.3f} dB, z0 {network.z0[0]}")
    assert network.nports == 2
    assert np.allclose(network.z0, 100)
    assert np.allclose(network.s[:, 1, 0], channel.network(freqs).s[:, 1, 0], rtol=1e-9, atol=1e-12)
    assert 20 * np.log10(abs(network.s[1, 1, 0])) == pytest.approx(-3.0, abs=0.1)


def test_single_pole_network_gives_its_pulse():
    pulse = budget.network_pulse(single_pole_network(), step=UI / 64)
    times = np.arange(pulse.values.size) * pulse.step
    expected = single_pole_pulse(times)
    error = np.abs(pulse.values - expected).max()
    print(f"peak {pulse.values.max():.4f} against {expected.max():.4f}, largest error {error:.2e}")
    assert error < 0.01 * expected.max()


def test_network_pulse_keeps_gain_and_sign():
    pulse = budget.network_pulse(single_pole_network(gain=-0.5), step=UI / 64)
    expected = -0.5 * single_pole_pulse(np.arange(pulse.values.size) * pulse.step)
    print(f"peak {pulse.values.min():.4f} against {expected.min():.4f}")
    assert np.abs(pulse.values - expected).max() < 0.005


def test_network_pulse_refuses_a_sweep_not_from_dc():
    network = single_pole_network()[1:]
    with pytest.raises(budget.BudgetError, match="from DC"):
        budget.network_pulse(network)


def test_symbol_pulse_is_half_the_step_change_over_a_ui():
    times = np.arange(640) * budget.STEP
    pulse = budget.symbol_pulse(1 - np.exp(-times / TAU))
    grid = np.arange(pulse.values.size) * budget.STEP
    print(f"symbol pulse peak {pulse.values.max() * 1e3:.2f} mV a volt of step")
    assert np.allclose(pulse.values, 0.5 * single_pole_pulse(grid), atol=1e-12)
    assert pulse.at(-1e-12) == 0 and pulse.at(grid[-1] + 1e-12) == 0


# Statistical eye

def test_eye_height_of_known_cursors():
    main, post, sigma = 0.1, 0.02, 2e-3
    far = flat_pulse([main, post])
    for noise in (0.0, sigma):
        eye = budget.statistical_eye(far, UI / 2, noise=noise, random_jitter=0, duty_cycle=0)
        # The lowest one lies at main - post with half the ones, half of the bits ones
        expected = 2 * (main - post) - (2 * sigma * norm.isf(4 * budget.TARGET_BER) if noise else 0)
        print(f"noise {noise * 1e3:.0f} mV: height {eye.height * 1e3:.3f} mV, expected {expected * 1e3:.3f} mV")
        assert eye.height == pytest.approx(expected, abs=0.2e-3)


def test_eye_height_with_a_negative_cursor():
    eye = budget.statistical_eye(flat_pulse([0.1, -0.03, 0.01]), UI / 2, noise=0, random_jitter=0, duty_cycle=0)
    print(f"height {eye.height * 1e3:.2f} mV")
    assert eye.height == pytest.approx(2 * (0.1 - 0.03 - 0.01), abs=0.2e-3)


def test_noiseless_ideal_pulse_is_one_ui_wide():
    eye = budget.statistical_eye(flat_pulse([1.0]), UI / 2, noise=0, random_jitter=0, duty_cycle=0)
    print(f"width {eye.width_ui:.4f} UI, height {eye.height:.4f} V")
    assert eye.width_ui == pytest.approx(1.0, abs=1 / 256)
    assert eye.height == pytest.approx(2.0, abs=1e-3)


def test_duty_cycle_error_alone_narrows_by_its_peak_to_peak():
    eye = budget.statistical_eye(flat_pulse([1.0]), UI / 2, noise=0, random_jitter=0, duty_cycle=3e-12)
    print(f"width {eye.width * 1e12:.3f} ps")

    # Hard walls fall between phases of the grid, so allow two of its steps
    assert eye.width * 1e12 == pytest.approx(62.5 - 3.0, abs=2 * 62.5 / budget.PHASES)


def test_jitter_gives_the_gaussian_width():
    sigma, duty = 0.5e-12, 3e-12
    eye = budget.statistical_eye(flat_pulse([1.0]), UI / 2, noise=0, random_jitter=sigma, duty_cycle=duty)

    # Each wall errs on half the bits (a neighbour that differs) and half the Diracs
    expected = UI - duty - 2 * sigma * norm.isf(4 * budget.TARGET_BER)
    textbook = UI - duty - 2 * sigma * norm.isf(budget.TARGET_BER)
    print(f"width {eye.width * 1e12:.3f} ps, expected {expected * 1e12:.3f} ps, "
          f"with Q(1e-12) alone {textbook * 1e12:.3f} ps")
    assert eye.width == pytest.approx(expected, abs=0.1e-12)
    assert eye.width_ui == pytest.approx(textbook / UI, abs=0.01)


def test_echo_worst_phase_in_either_order():
    far = budget.Pulse(UI / 64, np.concatenate([np.linspace(0, 0.1, 17), np.full(31, 0.1), np.linspace(0.1, 0, 17)]))
    echo = budget.Pulse(UI / 64, np.concatenate([np.linspace(0, 0.05, 9), np.linspace(0.05, 0, 9)]))
    phases = (UI / 4, 3 * UI / 4)
    settings = dict(noise=2e-3, random_jitter=0.5e-12, duty_cycle=3e-12)
    alone = [budget.statistical_eye(far, UI / 2, echo, [phase], **settings) for phase in phases]
    both = [budget.statistical_eye(far, UI / 2, echo, order, **settings) for order in (phases, phases[::-1])]
    widths = [eye.width for eye in alone]
    heights = [eye.height for eye in alone]
    print(f"alone: widths {np.array(widths) / UI} UI, heights {np.array(heights) * 1e3} mV")
    print(f"both: widths {[eye.width_ui for eye in both]} UI, heights {[eye.height * 1e3 for eye in both]} mV")
    assert abs(widths[0] - widths[1]) > 0.02 * UI
    assert abs(heights[0] - heights[1]) > 5e-3
    for eye in both:
        assert eye.width == pytest.approx(min(widths), rel=1e-9)
        assert eye.height == pytest.approx(min(heights), rel=1e-9)
        assert eye.echo_phases[eye.worst] == phases[int(np.argmin(widths))]


def test_closed_eye_has_no_width():
    eye = budget.statistical_eye(flat_pulse([0.05, 0.06]), UI / 2, noise=0, random_jitter=0, duty_cycle=0)
    print(f"width {eye.width_ui} UI, height {eye.height}")
    assert eye.width == 0 and eye.height == 0


def test_bad_settings_fail():
    far = flat_pulse([1.0])
    for setting in (dict(noise=-1e-3), dict(random_jitter=float("nan")), dict(ber=0.0)):
        with pytest.raises(budget.BudgetError):
            budget.statistical_eye(far, UI / 2, **setting)


# Parameters of a corner

def test_trim_step_and_replica_interpolation():
    values = budget.load(TT_PARAMS)
    step = budget.trim_step(values)
    print(f"trim step {step * 1e3:.3f} mV")
    assert step == pytest.approx((34.01170 + 34.00766) / 16 * 1e-3, rel=0.01)
    halfway = budget.replica_step(values, 4)
    assert np.allclose(halfway, 0.5 * (values["replica_step_0"] + values["replica_step_8"]))
    assert np.allclose(budget.replica_step(values, 16), values["replica_step_16"])


def test_budget_of_typical_parameters():
    result = budget.budget(TT_PARAMS, 12, -9)
    figures = result.figures()
    print(figures)
    assert 0.3 < figures["margin_ui"] < 1.0
    assert 50 < figures["budget_eye_mv"] < 2 * figures["budget_main_cursor_mv"]
    assert figures["budget_offset_mv"] == pytest.approx(4.26, abs=0.01)
    assert figures["budget_line_sdd21_db"] == pytest.approx(-3.0, abs=0.1)


def test_budget_without_noise_and_jitter_is_the_peak_distortion_eye():
    values = budget.load(TT_PARAMS)
    result = budget.budget(TT_PARAMS, 12, -9, noise=0, random_jitter=0, duty_cycle=0)
    eye = result.eye

    # Cursors at the worst echo phase's eye centre, every bit at its worst
    instant = result.centre + eye.centres[int(np.argmin(eye.heights))]
    phase = eye.echo_phases[int(np.argmin(eye.heights))]
    times = instant + np.arange(-2, 42) * UI
    far = result.far.at(times)
    echo = np.abs(result.echo.at(times + phase)).sum()
    expected = 2 * (far[2] - np.abs(np.delete(far, 2)).sum() - echo)
    print(f"height {eye.height * 1e3:.2f} mV, peak distortion {expected * 1e3:.2f} mV")

    # Each of about 80 cursors is rounded to a 50 uV bin
    assert eye.height == pytest.approx(expected, abs=1e-3)
    assert values["sum_gain"][0] > 0


def test_missing_parameter_fails(tmp_path):
    path = tmp_path / "params.txt"
    lines = [line for line in TT_PARAMS.read_text().splitlines() if not line.startswith("sum_pole ")]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(budget.BudgetError, match="sum_pole"):
        budget.budget(path, 12, -9)


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "params.txt"
    text = TT_PARAMS.read_text().replace("sum_gain 1 8.997934e-01", "sum_gain 1 8.99x934e-01")
    assert text != TT_PARAMS.read_text()
    path.write_text(text)
    with pytest.raises(budget.BudgetError, match="sum_gain"):
        budget.load(path)
    short = tmp_path / "short.txt"
    short.write_text(TT_PARAMS.read_text()[:20000])
    with pytest.raises(budget.BudgetError):
        budget.load(short)
    with pytest.raises(budget.BudgetError):
        budget.load(tmp_path / "absent.txt")


def test_wrong_grid_fails(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text(TT_PARAMS.read_text().replace("ui 1 6.250000e-11", "ui 1 1.250000e-10"))
    with pytest.raises(budget.BudgetError, match="ui"):
        budget.load(path)


def test_command_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, "-m", "aucbidi.budget", str(tmp_path / "absent.txt")], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "margin_ui" not in result.stdout
