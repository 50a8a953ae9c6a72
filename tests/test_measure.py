"""Lane measurement tests."""

import math
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

from aucbidi import measure
from aucbidi.measure import (
    MeasureError,
    align,
    crossings,
    decide,
    energy_per_bit,
    eye_height,
    eye_width,
    read_wrdata,
    residual_echo,
    residual_echo_all_phases,
    sample,
)

CASES = Path(__file__).parent / "cases" / "measure"
UI = 62.5e-12


def prbs7(count, seed=0x7F):
    state = seed
    bits = []
    for _ in range(count):
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
        bits.append(feedback)
    return np.array(bits)


def jittered_nrz(bits, early, late, amplitude=0.1, edge=20e-12, step=0.5e-12):
    """Linear-edged NRZ with both edge directions early and late."""
    levels = np.where(bits == 1, amplitude, -amplitude)
    points = [(0.0, levels[0])]
    transition = 0
    for k in range(1, bits.size):
        if bits[k] == bits[k - 1]:
            continue
        shift = -early if transition // 2 % 2 == 0 else late
        centre = k * UI + shift
        points += [(centre - edge / 2, levels[k - 1]), (centre + edge / 2, levels[k])]
        transition += 1
    points.append((bits.size * UI, levels[-1]))
    corners = np.array(points)
    time = np.arange(0.0, bits.size * UI + step / 2, step)
    return time, np.interp(time, corners[:, 0], corners[:, 1])


def write(tmp_path, text, name="case.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# read_wrdata

@pytest.fixture(scope="module")
def rc_pulse(tmp_path_factory):
    """Run the RC pulse deck in ngspice and return the wrdata file it writes."""
    folder = tmp_path_factory.mktemp("rc_pulse")
    shutil.copy(CASES / "rc_pulse.sp", folder)
    print("running ngspice on rc_pulse.sp")
    result = subprocess.run(["ngspice", "-b", "rc_pulse.sp"], cwd=folder, capture_output=True,
                            text=True, check=False)
    assert result.returncode == 0, result.stdout + result.stderr
    path = folder / "rc_pulse.txt"
    assert path.is_file(), "ngspice wrote no rc_pulse.txt"
    return path


def test_read_wrdata_ngspice_file(rc_pulse):
    data = read_wrdata(rc_pulse, names=["v(in)", "v(out)", "i(v1)"])
    assert list(data) == ["time", "v(in)", "v(out)", "i(v1)"]
    assert data["time"].size == 120
    assert data["time"][0] == 0.0
    assert data["time"][-1] == pytest.approx(1e-9)
    assert data["v(in)"].max() == pytest.approx(0.7)

    # Check columns through the 1k resistor
    current = -(data["v(in)"] - data["v(out)"]) / 1e3
    assert np.allclose(data["i(v1)"], current, atol=1e-12)


def test_read_wrdata_rc_crossings(rc_pulse):
    data = read_wrdata(rc_pulse)
    rise, fall = crossings(data["time"], data["v(out)"], 0.35, "both")

    # Compute the ramp-driven RC response analytically
    tau, edge, start, stop = 100e-12, 20e-12, 100e-12, 520e-12
    gain = tau / edge * (math.exp(edge / tau) - 1)
    expected_rise = start - tau * math.log(0.5 / gain)
    expected_fall = stop - tau * math.log(0.5 / gain / (1 - math.exp(-(stop - start) / tau)))
    assert rise == pytest.approx(expected_rise, abs=0.5e-12)
    assert fall == pytest.approx(expected_fall, abs=0.5e-12)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt")


def test_read_wrdata_missing_vector(rc_pulse):
    with pytest.raises(MeasureError, match="lacks v\\(sum\\)"):
        read_wrdata(rc_pulse, names=["v(out)", "v(sum)"])


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        ("\n\n", "empty"),
        (" time v(a)\n 0 1\n", "1 data lines"),
        (" time v(a)\n 0 1\n 1e-12\n 2e-12 3\n", "line 3 has 1 fields"),
        (" time v(a)\n 0 1\n 1e-12 2 7\n", "line 3 has 3 fields"),
        (" time v(a)\n 0 1\n 1e-12 two\n", "line 3 is not numeric"),
        (" time v(a)\n 0 1\n 1e-12 nan\n", "non-finite"),
        (" time v(a)\n 0 1\n\n 2e-12 3\n", "line 3 has 0 fields"),
        (" time v(a)\n 0 1\n 2e-12 2\n 1e-12 3\n", "not strictly increasing"),
        (" time v(a)\n 0 1\n 0 2\n", "not strictly increasing"),
        (" 0 1\n 1e-12 2\n 2e-12 3\n", "no header line"),
        (" time v(a) time v(b)\n 0 1 0 2\n 1e-12 1 1e-12 2\n", "wr_singlescale"),
        (" frequency v(a)\n 0 1\n 1e9 2\n", "expected 'time'"),
    ],
)
def test_read_wrdata_garbled(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(write(tmp_path, text))


def test_read_wrdata_truncated_copy(tmp_path, rc_pulse):
    lines = rc_pulse.read_text().splitlines()
    lines[60] = " ".join(lines[60].split()[:3])
    with pytest.raises(MeasureError, match="line 61 has 3 fields"):
        read_wrdata(write(tmp_path, "\n".join(lines) + "\n"))


# crossings

def test_crossings_sine_rise_and_fall():
    time = np.arange(0.0, 3e-9, 1e-12)
    wave = 0.8 * np.sin(2 * np.pi * 1e9 * time)

    # Cross half amplitude at 1/12 and 5/12 of the period
    rise = crossings(time, wave, level=0.4, direction="rise")
    fall = crossings(time, wave, level=0.4, direction="fall")
    assert np.allclose(rise, (np.arange(3) + 1 / 12) * 1e-9, atol=0.01e-12)
    assert np.allclose(fall, (np.arange(3) + 5 / 12) * 1e-9, atol=0.01e-12)

    both = crossings(time, wave, level=0.4, direction="both")
    assert np.allclose(both, np.sort(np.concatenate((rise, fall))))


def test_crossings_default_level_is_zero():
    time = np.arange(0.0, 2e-9, 1e-12)
    wave = np.sin(2 * np.pi * 1e9 * time + np.pi / 3)
    rise = crossings(time, wave)
    fall = crossings(time, wave, direction="fall")
    assert np.allclose(rise, [5 / 6 * 1e-9, 11 / 6 * 1e-9], atol=0.01e-12)
    assert np.allclose(fall, [1 / 3 * 1e-9, 4 / 3 * 1e-9], atol=0.01e-12)


def test_crossings_samples_on_the_level():
    time = np.arange(5.0)
    assert crossings(time, [-1, 0, 1, 1, 1]).tolist() == [1.0]
    assert crossings(time, [-1, 0, 0, 1, 1]).tolist() == [1.5]
    assert crossings(time, [-1, 0, -1, 0, -1], direction="both").size == 0
    assert crossings(time, [1, 0, 0, 0, -1], direction="fall").tolist() == [2.0]


@pytest.mark.parametrize(
    "time, wave, direction, message",
    [
        ([0, 1, 2], [0, 1, 2], "up", "direction"),
        ([0, 1, 2], [0, 1], "rise", "samples"),
        ([0, 2, 1], [0, 1, 2], "rise", "strictly increasing"),
        ([0, 1, 2], [0, np.nan, 2], "rise", "non-finite"),
        ([0], [0], "rise", "at least 2"),
    ],
)
def test_crossings_bad_input(time, wave, direction, message):
    with pytest.raises(MeasureError, match=message):
        crossings(time, wave, direction=direction)


# sample and decide

def test_sample_interpolates():
    time = np.array([0.0, 1e-9, 2e-9])
    wave = np.array([0.0, 0.2, -0.4])
    result = sample(time, wave, [0.25e-9, 1.5e-9, 2e-9])
    assert np.allclose(result, [0.05, -0.1, -0.4])


@pytest.mark.parametrize("instants", [[-1e-12], [2.001e-9], [1e-9, np.nan], []])
def test_sample_outside_record(instants):
    with pytest.raises(MeasureError):
        sample([0.0, 1e-9, 2e-9], [0.0, 0.2, -0.4], instants)


def test_decide_threshold():
    values = [-0.2, 0.1, 0.0, 0.3]
    assert decide(values).tolist() == [0, 1, 0, 1]
    assert decide(values, threshold=0.2).tolist() == [0, 0, 0, 1]
    assert decide(values, threshold=-0.3).tolist() == [1, 1, 1, 1]


@pytest.mark.parametrize("values", [[], [0.1, np.nan], [[0.1, 0.2]]])
def test_decide_bad_input(values):
    with pytest.raises(MeasureError):
        decide(values)


# align

@pytest.mark.parametrize("lag", [1, 5, 9])
def test_align_known_lag_with_errors(lag):
    sent = prbs7(200)
    received = np.concatenate((np.ones(lag, dtype=int), sent[:200 - lag]))

    # Plant three errors inside the overlap
    for index in (20, 77, 150):
        received[index] ^= 1
    assert align(sent, received, max_lag=10) == (lag, 3, 200 - lag)


def test_align_exact_match():
    sent = prbs7(100)
    assert align(sent, sent, max_lag=6) == (0, 0, 100)


def test_align_rejects_inversion():
    sent = prbs7(200)
    received = 1 - np.concatenate((np.zeros(5, dtype=int), sent[:195]))
    lag, errors, compared = align(sent, received, max_lag=10)
    assert errors > 0.4 * compared


def test_align_planted_tie():
    sent = np.tile([0, 1], 32)
    received = np.tile([0, 1], 35)
    received[40] ^= 1
    with pytest.raises(MeasureError, match="lags 0, 2, 4 tie at 1 errors in 64 bits"):
        align(sent, received, max_lag=4)


def test_align_periodic_match_takes_smaller_lag():
    sent = prbs7(254)
    received = np.concatenate((np.zeros(5, dtype=int), sent))
    assert align(sent, received, max_lag=132) == (5, 0, 254)


@pytest.mark.parametrize(
    "sent, received, max_lag, message",
    [
        (prbs7(40), prbs7(40), 10, "lag 9 overlaps 31 bits"),
        (prbs7(40), prbs7(20), 0, "lag 0 overlaps 20 bits"),
        (prbs7(40), prbs7(40), -1, "max_lag"),
        (prbs7(40), prbs7(40), 1.5, "max_lag"),
        ([0, 1, 2] * 20, prbs7(60), 2, "only 0 and 1"),
        (prbs7(40), [], 2, "at least 1"),
    ],
)
def test_align_bad_input(sent, received, max_lag, message):
    with pytest.raises(MeasureError, match=message):
        align(sent, received, max_lag)


# eye_height

def test_eye_height_known_opening():
    values = np.array([0.10, 0.12, -0.09, -0.11, 0.08, -0.13])
    bits = np.array([1, 1, 0, 0, 1, 0])
    assert eye_height(values, bits) == pytest.approx(0.17)
    assert eye_height(values[::-1], bits[::-1]) == pytest.approx(0.17)
    assert eye_height(values, 1 - bits) == pytest.approx(-0.25)


def test_eye_height_closed_is_negative():
    assert eye_height([0.05, -0.02, 0.01], [1, 1, 0]) == pytest.approx(-0.03)


@pytest.mark.parametrize(
    "values, bits, message",
    [
        ([0.1, 0.2], [1, 1], "one 1 and one 0"),
        ([-0.1, -0.2], [0, 0], "one 1 and one 0"),
        ([0.1, -0.2, 0.3], [1, 0], "3 values but 2 bits"),
        ([0.1, np.nan], [1, 0], "non-finite"),
        ([0.1, -0.1], [1, -1], "only 0 and 1"),
    ],
)
def test_eye_height_bad_input(values, bits, message):
    with pytest.raises(MeasureError, match=message):
        eye_height(values, bits)


# eye_width

@pytest.fixture(scope="module")
def jittered_eye():
    bits = prbs7(127)
    time, wave = jittered_nrz(bits, early=5e-12, late=10e-12)
    centres = (np.arange(1, 126) + 0.5) * UI
    return time, wave, centres, bits[1:126]


def test_eye_width_centred_instants(jittered_eye):
    time, wave, centres, bits = jittered_eye

    # Open from 10 ps after one boundary to 5 ps before the next
    width, centre = eye_width(time, wave, centres, bits, UI)
    assert width == pytest.approx(1 - 15e-12 / UI, abs=0.002)
    assert centre == pytest.approx(2.5e-12 / UI, abs=0.002)


@pytest.mark.parametrize("skew_ui", [0.05, -0.05])
def test_eye_width_skewed_instants(jittered_eye, skew_ui):
    time, wave, centres, bits = jittered_eye
    width, centre = eye_width(time, wave, centres + skew_ui * UI, bits, UI)
    assert width == pytest.approx(1 - 15e-12 / UI, abs=0.002)
    assert centre == pytest.approx(2.5e-12 / UI - skew_ui, abs=0.002)


def test_eye_width_cut_at_sweep_edge(jittered_eye):
    time, wave, centres, bits = jittered_eye

    # Sample 0.1 UI early so the span from -15 ps to 32.5 ps passes +UI/2
    width, centre = eye_width(time, wave, centres - 0.1 * UI, bits, UI)
    assert width == pytest.approx(0.5 + 15e-12 / UI, abs=0.002)
    assert centre == pytest.approx((0.5 - 15e-12 / UI) / 2, abs=0.002)


def test_eye_width_closed_at_instants(jittered_eye):
    time, wave, centres, bits = jittered_eye

    # Sample on the bit boundaries, leaving the open span at the left edge
    width, centre = eye_width(time, wave, centres + UI / 2, bits, UI)
    assert width == 0.0
    assert centre == pytest.approx((-0.5 - 5e-12 / UI) / 2, abs=0.002)


def test_eye_width_closed_everywhere():
    time = np.arange(0.0, 10 * UI, 1e-12)
    centres = (np.arange(2, 8) + 0.5) * UI
    width, centre = eye_width(time, np.zeros(time.size), centres, [1, 0, 1, 1, 0, 0], UI)
    assert width == 0.0
    assert math.isnan(centre)


@pytest.mark.parametrize(
    "shift, ui, steps, message",
    [
        (0.0, UI, 63, "even"),
        (0.0, UI, 0, "even"),
        (0.0, -UI, 64, "positive time"),
        (-1.2 * UI, UI, 64, "outside the record"),
    ],
)
def test_eye_width_bad_input(jittered_eye, shift, ui, steps, message):
    time, wave, centres, bits = jittered_eye
    with pytest.raises(MeasureError, match=message):
        eye_width(time, wave, centres + shift, bits, ui, steps=steps)


# residual echo

def test_residual_echo_largest_magnitude():
    time = np.array([1e-9, 2e-9, 3e-9])
    assert residual_echo(time, [0.003, -0.012, 0.007], time) == pytest.approx(0.012)
    assert residual_echo(time, [0.007, -0.012, 0.003], time) == pytest.approx(0.012)
    assert residual_echo(time, [0.012, -0.003, 0.007], time) == pytest.approx(0.012)
    assert residual_echo(time, [0.002, -0.003, 0.011], time) == pytest.approx(0.011)


@pytest.mark.parametrize("sign", [1, -1])
def test_residual_echo_all_phases(sign):
    time = np.arange(0.0, 20 * UI, 0.25e-12)
    wave = sign * (0.005 + 0.025 * np.sin(2 * np.pi * time / UI))
    instants = (np.arange(2, 18) + 0.0) * UI

    # Sample on the sine zeros, then sweep to its peak
    assert residual_echo(time, wave, instants) == pytest.approx(0.005, abs=1e-6)
    assert residual_echo_all_phases(time, wave, instants, UI) == pytest.approx(0.030, abs=1e-5)


def test_residual_echo_bad_input():
    time = np.arange(0.0, 4 * UI, 1e-12)
    with pytest.raises(MeasureError, match="outside the record"):
        residual_echo_all_phases(time, np.zeros(time.size), [0.2 * UI, 2 * UI], UI)
    with pytest.raises(MeasureError, match="outside the record"):
        residual_echo(time, np.zeros(time.size), [5 * UI])
    with pytest.raises(MeasureError, match="non-finite"):
        residual_echo(time, np.full(time.size, np.nan), [UI])


# energy_per_bit

def test_energy_constant_current():
    time = np.linspace(0.0, 2e-9, 41)
    supplies = {"vdd": (0.7, np.full(time.size, 2e-3))}
    energy, powers = energy_per_bit(time, supplies, 0.5e-9, 1.5e-9, 16)
    assert energy == pytest.approx(87.5e-15)
    assert powers == {"vdd": pytest.approx(1.4e-3)}


def test_energy_window_between_samples():
    time = np.array([0.0, 0.3e-9, 1.1e-9, 2e-9])
    current = time * 1e6

    # Average the 1 mA/ns ramp over 0.5 to 1.5 ns
    energy, powers = energy_per_bit(time, {"vdd": (0.7, current)}, 0.5e-9, 1.5e-9, 16)
    assert powers["vdd"] == pytest.approx(0.7e-3)
    assert energy == pytest.approx(0.7e-3 * 1e-9 / 16)


@pytest.mark.parametrize("order", [("data", "clock"), ("clock", "data")])
def test_energy_weighted_groups(order):
    time = np.linspace(0.0, 1e-9, 11)
    currents = {"data": 1e-3, "clock": 4e-3}
    supplies = {group: (0.7, np.full(time.size, currents[group])) for group in order}
    energy, powers = energy_per_bit(time, supplies, 0.0, 1e-9, 16, weights={"clock": 1 / 8})
    assert powers == {"data": pytest.approx(0.7e-3), "clock": pytest.approx(0.35e-3)}
    assert energy == pytest.approx(65.625e-15)


def test_energy_voltage_array():
    time = np.linspace(0.0, 1e-9, 11)
    voltage = np.linspace(0.6, 0.8, 11)
    energy, powers = energy_per_bit(time, {"vdd": (voltage, np.full(11, 2e-3))}, 0.0, 1e-9, 16)
    assert powers["vdd"] == pytest.approx(1.4e-3)
    assert energy == pytest.approx(87.5e-15)


def test_energy_malformed_group():
    time = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(MeasureError, match="must be \\(voltage, current\\)"):
        energy_per_bit(time, {"vdd": np.full(11, 2e-3)}, 0.0, 1e-9, 16)
    with pytest.raises(MeasureError, match="must be \\(voltage, current\\)"):
        energy_per_bit(time, {"vdd": (np.full(5, 0.7), np.full(11, 2e-3))}, 0.0, 1e-9, 16)


def test_energy_rejects_ngspice_sign():
    time = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(MeasureError, match="current sign"):
        energy_per_bit(time, {"vdd": (0.7, np.full(time.size, -2e-3))}, 0.0, 1e-9, 16)


@pytest.mark.parametrize(
    "window, bits, weights, current_size, message",
    [
        ((0.0, 1.5e-9), 16, None, 11, "outside the record"),
        ((0.6e-9, 0.4e-9), 16, None, 11, "empty"),
        ((0.0, 1e-9), 0, None, 11, "bits"),
        ((0.0, 1e-9), 16, {"vddclk": 0.125}, 11, "unknown groups: vddclk"),
        ((0.0, 1e-9), 16, None, 10, "10 samples"),
    ],
)
def test_energy_bad_input(window, bits, weights, current_size, message):
    time = np.linspace(0.0, 1e-9, 11)
    supplies = {"vdd": (0.7, np.full(current_size, 2e-3))}
    with pytest.raises(MeasureError, match=message):
        energy_per_bit(time, supplies, *window, bits, weights=weights)


def test_energy_non_finite_current():
    time = np.linspace(0.0, 1e-9, 11)
    current = np.full(time.size, 2e-3)
    current[4] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        energy_per_bit(time, {"vdd": (0.7, current)}, 0.0, 1e-9, 16)


# CPU count

def test_cpu_seconds_count_self_and_children():
    # burn a known CPU time in a child, then in this process
    child = "import time\nwhile time.process_time() < 1.5:\n    pass\n"
    before = measure.cpu_seconds()
    subprocess.run([sys.executable, "-c", child], check=True)
    after_child = measure.cpu_seconds()
    start = time.process_time()
    while time.process_time() - start < 0.6:
        pass
    after_self = measure.cpu_seconds()
    print(f"child {after_child - before:.2f} s, self {after_self - after_child:.2f} s")
    assert 1.2 <= after_child - before <= 2.2
    assert 0.45 <= after_self - after_child <= 0.9
