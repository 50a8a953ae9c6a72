# Model fit and model bench tests

import math
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

from aucbidi import fit, model_bench

STEP = fit.STEP


def single_pole(time, edge, amplitude, tau, base=0.1):
    rise = np.clip(time - edge, 0, None)
    return base + amplitude * (1 - np.exp(-rise / tau))


# Step extraction

def test_step_table_matches_single_pole():
    time = np.arange(0, 6e-9, 0.5e-12)
    edge, amplitude, tau = 2.0e-9, 0.3, 20e-12
    table = fit.step_table(time, single_pole(time, edge, amplitude, tau), edge)
    expected = amplitude * (1 - np.exp(-np.arange(fit.POINTS) * STEP / tau))
    assert table.size == fit.POINTS
    assert np.max(np.abs(table - expected)) < 2e-3
    assert table[0] == pytest.approx(0, abs=1e-6)
    assert table[-1] == pytest.approx(amplitude, rel=1e-3)


def test_step_table_sign_and_edge():
    time = np.arange(0, 6e-9, 0.5e-12)
    edge, tau = 2.0e-9, 20e-12
    falling = fit.step_table(time, single_pole(time, edge, -0.3, tau), edge)
    assert falling[-1] == pytest.approx(-0.3, rel=1e-3)

    # an edge one grid point late shows at the first points
    late = fit.step_table(time, single_pole(time, edge + STEP, 0.3, tau), edge)
    exact = fit.step_table(time, single_pole(time, edge, 0.3, tau), edge)
    assert late[1] == pytest.approx(0, abs=2e-3)
    assert exact[1] > 0.04
    assert late[6] == pytest.approx(exact[5], abs=1e-3)


def test_step_table_outside_record_fails():
    time = np.arange(0, 3e-9, 0.5e-12)
    with pytest.raises(fit.measure.MeasureError):
        fit.step_table(time, single_pole(time, 2e-9, 0.3, 20e-12), 2e-9)


def test_edge_time_finds_first_crossing_after():
    time = np.arange(0, 1e-9, 1e-12)
    values = np.sin(2 * math.pi * 4e9 * time)
    assert fit.edge_time(time, values, 0.0, 0.1e-9, "rise") == pytest.approx(0.25e-9, abs=1e-13)
    assert fit.edge_time(time, values, 0.0, 0.1e-9, "fall") == pytest.approx(0.125e-9, abs=1e-13)
    with pytest.raises(fit.FitError):
        fit.edge_time(time, values, 2.0, 0.0, "rise")



# Launch run

def launch_record(replica_levels=None, pad_level=0.3, far_level=0.18, tau=30e-12):
    """Waveforms of the launch run's schedule: single-pole steps at every own edge and the far source's edge."""
    values, edges, far = fit.launch_schedule()
    replica_levels = replica_levels or {code: 0.36 - 0.004 * code for code in fit.REPLICA_CODES}
    time = np.arange(0, values["stop"], 0.5e-12)
    drive = np.full(time.size, -0.3)
    pad = np.zeros(time.size)
    replica = np.zeros(time.size)
    times = [values[name] for name in ("own_up", "own_down", "own_up_2", "own_down_2", "own_up_3", "own_down_3")
             if values[name] < values["stop"]]
    level = -1
    for at in times:
        drive = np.where(time >= at, 0.3 * -level, drive)
        pad += -level * single_pole(time, at, pad_level, tau, base=0)
        level = -level
    for code, at, sign in edges:
        replica += sign * single_pole(time, at, replica_levels[code], tau, base=0)
    pad += single_pole(time, far, far_level, tau, base=0)
    return {"time": time, "v(txd)": 0.35 + drive / 2, "v(txdb)": 0.35 - drive / 2,
            "v(padp)": 0.4 + pad / 2, "v(padn)": 0.4 - pad / 2, "v(farp)": 0.4 + 0.9 * pad / 2,
            "v(farn)": 0.4 - 0.9 * pad / 2, "v(repp)": 0.3 + replica / 2, "v(repn)": 0.3 - replica / 2}


def test_launch_schedule_takes_every_code_once():
    values, edges, far = fit.launch_schedule()
    codes = [code for code, _, _ in edges]
    print("launch edges:", [(code, f"{at * 1e9:.2f} ns", sign) for code, at, sign in edges])
    assert sorted(codes) == sorted(fit.REPLICA_CODES) and codes[0] == fit.FIRST_CODE
    assert [sign for _, _, sign in edges] == [1, -1, 1, -1, 1]
    times = [at for _, at, _ in edges]
    assert times[0] == fit.OWN_UP and np.all(np.diff(times) > fit.REPLICA_WINDOW)
    for index, (code, at, _) in enumerate(edges[1:], start=1):
        assert values[f"code_{index}"] == code
        assert values[f"switch_{index}"] == pytest.approx(at - fit.CODE_SETTLE)
    assert values["own_down_3"] > times[-1] and values["far_shift"] == values["own_down_3"]
    assert far == pytest.approx(values["far_shift"] + fit.FAR_GAP)
    assert values["stop"] == pytest.approx(far + fit.PAD_WINDOW)


def test_held_table_holds_the_last_level():
    time = np.arange(0, 3e-9, 0.5e-12)
    table = fit.held_table(time, single_pole(time, 1e-9, 0.3, 100e-12), 1e-9, 0.6e-9)
    count = int((0.6e-9 - 30e-12) / STEP)
    assert table.size == fit.POINTS
    assert table[count - 1] == pytest.approx(0.3 * (1 - math.exp(-(count - 1) * STEP / 100e-12)), rel=1e-3)
    assert np.all(table[count:] == table[count - fit.HELD:count].mean())
    assert table[-1] < 0.3 * (1 - math.exp(-5.6))


def test_launch_steps_give_each_code_its_own_step():
    levels = {code: 0.36 - 0.004 * code for code in fit.REPLICA_CODES}
    steps = fit.launch_steps(launch_record(levels))
    for code in fit.REPLICA_CODES:
        print(f"replica code {code}: {steps['replica'][code][-1] * 1e3:.1f} mV")
        assert steps["replica"][code][-1] == pytest.approx(levels[code], rel=1e-3)
        assert steps["replica"][code][0] == pytest.approx(0, abs=0.02)
    assert steps["pad"][-1] == pytest.approx(0.3, rel=2e-3)
    assert steps["far"][-1] == pytest.approx(0.27, rel=2e-3)
    assert steps["farend"][-1] == pytest.approx(0.18, rel=2e-3)


def test_launch_steps_fail_on_a_short_or_garbled_record():
    record = launch_record()
    short = {name: values[record["time"] < 9e-9] for name, values in record.items()}
    with pytest.raises((fit.FitError, fit.measure.MeasureError)):
        fit.launch_steps(short)
    del record["v(repn)"]
    with pytest.raises(KeyError):
        fit.launch_steps(record)


# Tap bench

def tap_record(pulse_mv=-1.0, rise=1.8e-9, fall=2.8e-9, width=62.5e-12, start=160e-12):
    """Both summing outputs of the tap bench, a pulse of pulse_mv a code after each edge."""
    time = np.arange(0, 3.7e-9, 0.5e-12)
    drive = np.where((time > rise) & (time < fall), 0.3, -0.3) + 1e-4 * (time - rise) / 1e-9

    def pulse(edge, sign):
        inside = (time >= edge + start) & (time < edge + start + width)
        return sign * np.where(inside, pulse_mv * 1e-3, 0.0)

    per_code = pulse(rise, 1) + pulse(fall, -1)
    base = 0.02 * np.sin(2 * math.pi * 3e9 * time)
    data = {"time": time, "v(txd)": 0.35 + drive / 2, "v(txdb)": 0.35 - drive / 2}
    for copy, level in (("l", -16 * per_code), ("h", 15 * per_code)):
        data[f"v(sump{copy})"] = 0.45 + (base + level) / 2
        data[f"v(sumn{copy})"] = 0.45 - (base + level) / 2
    return data


def test_tap_steps_give_the_pulse_a_code_after_either_edge():
    steps = fit.tap_steps(tap_record())
    rise, fall = steps["rise"], steps["fall"]
    assert rise.size == fit.POINTS
    peak = int(np.argmin(rise)) + fit.GRID // 2
    assert rise[peak] == pytest.approx(-1e-3, rel=0.02)
    assert fall[peak] == pytest.approx(-1e-3, rel=0.02)
    assert 160e-12 / STEP <= peak < 222.5e-12 / STEP
    assert np.all(rise[:int(150e-12 / STEP)] == pytest.approx(0, abs=1e-6))
    assert np.all(rise[fit.TAP_SPAN:] == 0)
    print(f"tap pulse {rise[peak] * 1e3:.3f} mV a code at point {peak}")

    # a stronger tap doubles the table, and one of the other sign flips it
    assert fit.tap_steps(tap_record(pulse_mv=-2.0))["rise"][peak] == pytest.approx(-2e-3, rel=0.02)
    assert fit.tap_steps(tap_record(pulse_mv=1.0))["rise"][peak] == pytest.approx(1e-3, rel=0.02)


def test_tap_steps_fail_on_a_late_or_missing_response():
    with pytest.raises(fit.FitError, match="still holds"):
        fit.tap_steps(tap_record(start=700e-12, width=100e-12))
    with pytest.raises(fit.FitError, match="falling edge"):
        fit.tap_steps(tap_record(fall=2.2e-9))
    with pytest.raises(fit.FitError, match="no rise crossing"):
        fit.tap_steps(tap_record(rise=4e-9, fall=5e-9))
    record = tap_record()
    del record["v(sumph)"]
    with pytest.raises(KeyError):
        fit.tap_steps(record)


# Round trip of the far reflection

def test_round_trip_from_half_crossings():
    index = np.arange(fit.POINTS)
    near = np.clip((index - 8.0) / 4, 0, 1) * 0.3
    far = np.clip((index - 27.0) / 4, 0, 1) * 0.25
    assert fit.half_crossing(near) == pytest.approx(10.0)
    assert fit.round_trip(near, far) == 38

    # near and far swapped put the far edge first
    with pytest.raises(fit.FitError):
        fit.round_trip(far, near)


def test_half_crossing_rejects_garbled_tables():
    index = np.arange(fit.POINTS)
    with pytest.raises(fit.FitError):
        fit.half_crossing(-np.clip((index - 8.0) / 4, 0, 1))
    broken = np.clip((index - 8.0) / 4, 0, 1)
    broken[100] = np.nan
    with pytest.raises(fit.FitError):
        fit.half_crossing(broken)
    with pytest.raises(fit.FitError):
        fit.half_crossing(np.ones(10))


# Summing amplifier fit

# Summing offset with data running

def test_running_offset_refers_the_constant_to_the_absolute_levels():
    step = 0.5e-12
    time = np.arange(4000) * step
    pad = 0.35 + 0.1 * (time > 0.5e-9) - 0.06 * (time > 1.2e-9)
    replica = 0.28 + 0.09 * (time > 0.5e-9) - 0.05 * (time > 1.2e-9)
    # the amplifier has settled at the pad and replica levels before the run
    drive = pad - 1.05 * replica
    settled = drive[0] + fit.lowpass(drive - drive[0], step, 25e9)
    out = 0.9 * settled + 2e-3
    runs = [(pad, replica, out)]
    summing = fit.fit_summing(runs, step)
    level = fit.running_offset(summing, runs)
    print(f"constant {summing['constants'][0] * 1e3:.3f} mV, running offset {level * 1e3:.4f} mV")
    assert level == pytest.approx(2e-3, abs=2e-6)
    flipped = [(pad, replica, 0.9 * settled - 2e-3)]
    assert fit.running_offset(fit.fit_summing(flipped, step), flipped) == pytest.approx(-2e-3, abs=2e-6)


# Muted launch

def test_muted_symbol_of_both_ends():
    pad = np.linspace(0, 0.150, fit.POINTS)
    through = np.linspace(0, 0.120, fit.POINTS)
    assert fit.muted_symbol(-0.0135, pad, through) == pytest.approx(-0.1, rel=1e-9)
    assert fit.muted_symbol(0.0270, pad, through) == pytest.approx(0.2, rel=1e-9)
    assert fit.muted_symbol(0.0, pad, through) == 0.0


def test_muted_symbol_fails_on_garbled_input():
    pad = np.linspace(0, 0.150, fit.POINTS)
    for level, steps in ((float("nan"), (pad, pad)), (0.01, (-pad, 0 * pad)), (0.01, (pad, np.full(fit.POINTS, np.inf)))):
        with pytest.raises(fit.FitError, match="muted symbol"):
            fit.muted_symbol(level, *steps)


def test_muted_slicer_level_adds_both_ends_through_the_gain():
    values = {"pad_step": np.linspace(0, 0.150, fit.POINTS), "through_step": np.linspace(0, 0.120, fit.POINTS),
              "sum_gain": np.array([0.9]), "mute_symbol": np.array([-0.1])}
    assert fit.muted_slicer_level(values) == pytest.approx(-0.01215, rel=1e-9)
    values["mute_symbol"] = np.array([0.05])
    assert fit.muted_slicer_level(values) == pytest.approx(0.006075, rel=1e-9)
    with pytest.raises(KeyError):
        fit.muted_slicer_level({key: value for key, value in values.items() if key != "mute_symbol"})


def test_lowpass_of_a_single_pole_step():
    step = 0.5e-12
    time = np.arange(4000) * step
    first, second = 10e-12, 1 / (2 * math.pi * 10e9)
    response = fit.lowpass(1 - np.exp(-time / first), step, 10e9)
    expected = 1 - (first * np.exp(-time / first) - second * np.exp(-time / second)) / (first - second)
    assert np.max(np.abs(response - expected)) < 1e-4

    # the pole at twice the frequency is clearly faster
    faster = fit.lowpass(1 - np.exp(-time / first), step, 20e9)
    assert np.max(np.abs(faster - expected)) > 0.05


def synthetic_runs(gain, weight, pole, step=0.5e-12):
    time = np.arange(0, 2e-9, step)
    runs = []
    for level, lag in ((0.150, 0), (0.120, 3e-12), (0.180, -2e-12)):
        pad = single_pole(time, 0.3e-9, 0.30, 12e-12) + 0.02 * single_pole(time, 0.45e-9, -1, 8e-12, 0)
        replica = single_pole(time, 0.3e-9 + lag, 2 * level, 15e-12)
        out = gain * fit.lowpass(pad - pad[0] - weight * (replica - replica[0]), step, pole) - 0.002
        runs.append((pad, replica, out))
    return runs


def test_fit_summing_recovers_gain_weight_and_pole():
    found = fit.fit_summing(synthetic_runs(0.9, 1.05, 25e9), 0.5e-12)
    assert found["gain"] == pytest.approx(0.9, rel=1e-3)
    assert found["weight"] == pytest.approx(1.05, rel=1e-3)
    assert found["pole"] == pytest.approx(25e9, rel=1e-2)
    assert found["constants"][0] == pytest.approx(-0.002, abs=1e-5)

    halved = fit.fit_summing(synthetic_runs(0.45, 1.05, 12.5e9), 0.5e-12)
    assert halved["gain"] == pytest.approx(0.45, rel=1e-3)
    assert halved["pole"] == pytest.approx(12.5e9, rel=1e-2)


def test_fit_summing_rejects_inverted_gain_and_bad_runs():
    with pytest.raises(fit.FitError):
        fit.fit_summing(synthetic_runs(-0.9, 1.05, 25e9), 0.5e-12)
    pad, replica, out = synthetic_runs(0.9, 1.05, 25e9)[0]
    with pytest.raises(fit.FitError):
        fit.fit_summing([(pad, replica, out[:-1])], 0.5e-12)
    out = out.copy()
    out[50] = np.inf
    with pytest.raises(fit.FitError):
        fit.fit_summing([(pad, replica, out)], 0.5e-12)
    with pytest.raises(fit.FitError):
        fit.fit_summing([], 0.5e-12)


# Slicer threshold

def test_threshold_from_ramp_both_directions():
    inputs = np.linspace(-0.05, 0.05, 41)
    decisions = (inputs > 0.0123).astype(int)
    rising, disagree = fit.threshold_from_ramp(inputs, decisions)
    assert rising == pytest.approx(0.0125, abs=1.5e-3)
    assert disagree == 0
    falling, _ = fit.threshold_from_ramp(inputs[::-1], decisions[::-1])
    assert falling == pytest.approx(rising)

    negative, _ = fit.threshold_from_ramp(inputs, (inputs > -0.0123).astype(int))
    assert negative == pytest.approx(-0.0125, abs=1.5e-3)


def test_threshold_from_ramp_with_chatter():
    inputs = np.linspace(-0.02, 0.02, 41)
    decisions = (inputs > 0.0).astype(int)
    decisions[19], decisions[21] = 1, 0
    threshold, disagree = fit.threshold_from_ramp(inputs, decisions)
    assert threshold == pytest.approx(0.0, abs=1e-3)
    assert disagree == 2


def test_threshold_from_ramp_fails_without_a_flip_or_on_garbage():
    inputs = np.linspace(-0.05, 0.05, 41)
    with pytest.raises(fit.FitError, match="every decision is zero"):
        fit.threshold_from_ramp(inputs, np.zeros(41, dtype=int))
    with pytest.raises(fit.FitError, match="every decision is one"):
        fit.threshold_from_ramp(inputs, np.ones(41, dtype=int))
    with pytest.raises(fit.FitError):
        fit.threshold_from_ramp(inputs, np.full(41, 2))
    with pytest.raises(fit.FitError):
        fit.threshold_from_ramp(inputs[:-1], np.zeros(41, dtype=int))


# Input pair mismatch

NETLIST = """
.subckt slicer inp inn clk q qb vdd vss
NM1 outn clk vdd vdd pmos_lvt l=20n nfin=2 nf=1
NM9 drainp inp tail vss nmos_lvt l=20n nfin=4 nf=2
NM10 drainn inn tail vss nmos_lvt l=20n nfin=4
+ nf=2 asej=1
.ends slicer
.subckt sum_amp padp padn outp outn vdd vss
R7 vdd outn 440
NM2 outn sum_a tail vss nmos_lvt l=20n nfin=4 nf=25
NM3 outp sum_b tail vss nmos_lvt l=20n nfin=4 nf=25
NM9 outp vss vss vss nmos_lvt l=20n nfin=2 nf=1
.ends sum_amp
"""


def test_pair_fins_and_sigma():
    assert fit.pair_fins(NETLIST, "slicer", gates=("inp", "inn")) == 8
    assert fit.pair_fins(NETLIST, "sum_amp", drains=("outp", "outn")) == 100
    assert fit.pair_sigma(8) == pytest.approx(12.5e-3)
    assert fit.pair_sigma(100) == pytest.approx(3.5355e-3, rel=1e-4)


def test_pair_fins_fails_on_missing_or_unmatched_pair():
    with pytest.raises(fit.FitError):
        fit.pair_fins(NETLIST, "nocell", gates=("inp", "inn"))
    with pytest.raises(fit.FitError):
        fit.pair_fins(NETLIST.replace("nfin=4\n+ nf=2", "nfin=4\n+ nf=3"), "slicer", gates=("inp", "inn"))
    with pytest.raises(fit.FitError):
        fit.pair_fins(NETLIST, "slicer", gates=("clk",))


# Deck parameters

def test_set_params_sets_each_name_once():
    text = ".param code_1=-16 low_1=-0.3\n.param code_10=5\nXu code={code_1}\n"
    result = fit.set_params(text, {"code_1": 31, "low_1": -0.012})
    assert ".param code_1=31 low_1=-0.012\n" in result
    assert ".param code_10=5" in result
    assert "Xu code={code_1}" in result
    with pytest.raises(fit.FitError):
        fit.set_params(text, {"code_2": 1})


# Parameter file

def parameter_set():
    table = np.linspace(0, 0.3, fit.POINTS)
    values = {"ui": fit.UI, "grid": 16, "pad_step": table, "through_step": 0.8 * table,
              "replica_codes": [0, 31], "replica_step_0": table, "replica_step_31": 0.9 * table,
              "farend_step": 0.7 * table, "sum_gain": 0.92, "sum_pole": 25e9, "sum_offset": -1e-3,
              "trim_codes": [-31, 0, 31], "trim_threshold": [-0.1, 0.0, 0.1], "offset_sigma": 0.013,
              "buffer_delay": 7.4e-12, "copy_delay": 7.5e-12, "skew": 7.4e-12,
              "tap_step": -0.01 * table, "mute_symbol": -0.02}
    return values


def test_write_and_read_round_trip(tmp_path):
    values = parameter_set()
    path = fit.write_params(tmp_path / "params.txt", values, {"sum_gain": ["fitted"]}, "# title")
    text = path.read_text().splitlines()
    assert text[0] == "# title"
    assert "# fitted" in text
    assert any(line.startswith("pad_step 640 ") for line in text)
    back = fit.read_params(path)
    for name, value in values.items():
        assert np.allclose(back[name], np.atleast_1d(value), rtol=1e-6), name
    assert back["tap_step"].size == fit.POINTS


def edited(tmp_path, change):
    path = fit.write_params(tmp_path / "params.txt", parameter_set(), {}, "# title")
    path.write_text(change(path.read_text()))
    return path


def test_read_params_fails_on_missing_or_garbled_input(tmp_path):
    with pytest.raises(fit.FitError, match="cannot read"):
        fit.read_params(tmp_path / "absent.txt")
    cases = {
        "missing name": lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("sum_pole")),
        "missing replica step": lambda text: "\n".join(line for line in text.splitlines()
                                                      if not line.startswith("replica_step_31")),
        "wrong count": lambda text: text.replace("sum_gain 1 ", "sum_gain 2 "),
        "not a number": lambda text: text.replace("sum_gain 1 ", "sum_gain 1 x"),
        "tap step as one value": lambda text: "\n".join("tap_step 1 1e-3" if line.startswith("tap_step") else line
                                                        for line in text.splitlines()),
        "short table": lambda text: text.replace("farend_step 640 ", "farend_step 639 ", 1).replace(
            "farend_step 639 0.000000e+00 ", "farend_step 639 "),
        "repeated name": lambda text: text + "sum_gain 1 1.0\n",
        "missing muted symbol": lambda text: "\n".join(line for line in text.splitlines()
                                                       if not line.startswith("mute_symbol")),
    }
    for name, change in cases.items():
        with pytest.raises(fit.FitError):
            fit.read_params(edited(tmp_path, change))
        print(f"garbled parameter file rejected: {name}")


def test_write_params_rejects_non_finite(tmp_path):
    values = parameter_set()
    values["sum_gain"] = float("nan")
    with pytest.raises(fit.FitError):
        fit.write_params(tmp_path / "params.txt", values, {}, "# title")


def test_integers_are_written_whole(tmp_path):
    values = parameter_set()
    path = fit.write_params(tmp_path / "params.txt", values, {}, "# title")
    lines = path.read_text().splitlines()
    assert "replica_codes 2 0 31" in lines
    assert "trim_codes 3 -31 0 31" in lines
    values["trim_codes"] = [-31, 0.5, 31]
    with pytest.raises(fit.FitError):
        fit.write_params(tmp_path / "params.txt", values, {}, "# title")


# Threshold search

def run_search(rise, fall, drift=None, offsets=(33e-12, 95e-12)):
    """Drive a UnitSearch against a slicer that keeps its last decision between two thresholds.

    drift(index) may move both thresholds from a segment on, as a slicer that
    changes between sweeps would. Decisions reach the search one segment late.
    Returns the search, the thresholds of its final sweeps, the decisions and
    the pad corners.
    """
    unit = fit.UnitSearch(0)
    corners = [(0.0, -fit.COARSE_SPAN)]
    state, tags, heard = 0, [], []
    for index in range(fit.SEARCH_FIRST, fit.SEARCH_LIMIT):
        if unit.done:
            break
        points, tag = unit.plan(index)
        corners += points
        shift = drift(index) if drift else 0.0
        decisions = []
        for offset in offsets:
            instant = index * fit.SEARCH_PERIOD + offset
            level = float(fit.pwl_value(corners, [instant])[0])
            state = int(level > (rise if state == 0 else fall) + shift)
            decisions.append((instant, level, state))
        tags.append(tag)
        heard.append(decisions)
        if len(heard) >= 2:
            unit.observe(tags[-2], [(level, state) for _, level, state in heard[-2]])
    found = {}
    for direction, (first, last) in unit.final.items():
        chosen = [decision for index in range(first, last + 1) for decision in heard[index - fit.SEARCH_FIRST]]
        found[direction] = fit.threshold_from_ramp([level for _, level, _ in chosen],
                                                   [state for _, _, state in chosen])[0]
    return unit, found, heard, corners


def test_search_finds_both_thresholds_of_a_slicer_with_memory():
    for rise, fall in ((0.0123, 0.0123), (-0.068, -0.122), (0.122, 0.069)):
        unit, found, heard, _ = run_search(rise, fall)
        segments = len(heard)
        assert found["rise"] == pytest.approx(rise, abs=0.5e-3)
        assert found["fall"] == pytest.approx(fall, abs=0.5e-3)
        assert not unit.errors and segments < 70
        print(f"rise {rise * 1e3:+.1f} mV, fall {fall * 1e3:+.1f} mV: found {found['rise'] * 1e3:+.2f} and "
              f"{found['fall'] * 1e3:+.2f} mV in {segments} periods")


def test_search_starts_again_when_a_sweep_begins_past_the_flip():
    # the slicer moves 30 mV down after the coarse sweeps, so the next rise starts above it
    unit, found, _, _ = run_search(0.040, 0.040, drift=lambda index: -0.030 if index > 14 else 0.0)
    assert found["rise"] == pytest.approx(0.010, abs=0.5e-3)
    assert found["fall"] == pytest.approx(0.010, abs=0.5e-3)
    assert any(key[1] == 1 for key in unit.brackets)
    print("rise sweep begun past the flip ran again from further back")


def test_search_reports_a_threshold_beyond_the_span():
    unit, found, _, _ = run_search(0.35, 0.2)
    assert found == {} and unit.done
    assert "no rise after zeros" in unit.errors["rise"] and "not measured" in unit.errors["fall"]
    unit, found, _, _ = run_search(-0.2, -0.31)
    assert "no fall after ones" in unit.errors["fall"] and "fall" not in found
    unit, _, _, _ = run_search(-0.35, -0.35)
    assert "one at the first decision" in unit.errors["rise"]


def test_search_rejects_a_garbled_decision():
    unit = fit.UnitSearch(0)
    _, tag = unit.plan(fit.SEARCH_FIRST)
    with pytest.raises(fit.FitError, match="neither 0 nor 1"):
        unit.observe(tag, [(-0.3, 2)])
    unit.observe(tag + 1, [(-0.3, 5)])


def test_source_commands_split_the_level_about_the_common_mode():
    commands = fit.source_commands(3, [(1e-9, 0.1), (1.1e-9, -0.2)])
    assert commands[0] == "alter @vpadp3[pwl] = [ 0 0.425000 1.000000e-09 0.425000 1.100000e-09 0.275000 ]"
    assert commands[1] == "alter @vpadn3[pwl] = [ 0 0.325000 1.000000e-09 0.325000 1.100000e-09 0.475000 ]"


def sweep_record(rise, fall, gain=0.9, offsets=(33e-12, 95e-12)):
    """Waveforms of one unit as the search ran it, the slicer input at gain times the pad."""
    unit, _, heard, corners = run_search(rise, fall, offsets=offsets)
    time = np.arange(0, (len(heard) + fit.SEARCH_FIRST + 2) * fit.SEARCH_PERIOD, 1e-12)
    summed = gain * fit.pwl_value(corners, time)
    data = {"time": time, "v(xu0.sump)": 0.35 + summed / 2, "v(xu0.sumn)": 0.35 - summed / 2}
    for number, slicer in enumerate("ab"):
        latched = np.zeros_like(time)
        for decisions in heard:
            instant, _, state = decisions[number]
            latched[time >= instant + 20e-12] = 0.7 * state
        data[f"v(xu0.q{slicer})"] = latched
    return data, unit, corners


def test_sweep_thresholds_refer_the_flip_to_the_slicer_input():
    data, unit, corners = sweep_record(0.050, 0.020)
    result = fit.sweep_thresholds(data, 0, unit, corners, (33e-12, 95e-12), 0.7)
    assert result["rise"] == pytest.approx(0.9 * 0.050, abs=0.5e-3)
    assert result["fall"] == pytest.approx(0.9 * 0.020, abs=0.5e-3)
    assert result["rise_source"] == pytest.approx(0.050, abs=0.5e-3)
    assert result["fall_source"] == pytest.approx(0.020, abs=0.5e-3)
    assert result["rise_disagree"] == 0 and result["fall_disagree"] == 0

    # a slicer output that never rises leaves both directions without a threshold
    data["v(xu0.qa)"] = np.zeros_like(data["time"])
    data["v(xu0.qb)"] = np.zeros_like(data["time"])
    result = fit.sweep_thresholds(data, 0, unit, corners, (33e-12, 95e-12), 0.7)
    assert "every decision is zero" in result["rise_error"] and "rise" not in result
    with pytest.raises(KeyError):
        fit.sweep_thresholds(data, 1, unit, corners, (33e-12, 95e-12), 0.7)


def test_spice_session_reads_values_and_fails_on_an_error(tmp_path, monkeypatch):
    monkeypatch.setattr(fit.lane, "spiceinit", lambda folder: (folder / ".spiceinit").write_text("set num_threads=1\n"))
    deck = "session test\nV1 a 0 pwl(0 0 1n 1)\nR1 a 0 1k\n.end\n"
    session = fit.SpiceSession(tmp_path / "run", "session", deck)
    session.send("set noaskquit", "stop when time > 2e-10", "tran 1p 1n 0 10p uic")
    values = session.values("delete all", "stop when time > 5e-10", "resume", "meas tran level find v(a) at=4e-10")
    assert values["level"] == pytest.approx(0.4, abs=1e-3)
    with pytest.raises(fit.FitError, match="out of interval"):
        session.values("meas tran late find v(a) at=9e-10")
    assert session.close() >= 0
    assert session.process.returncode == 0
    with pytest.raises(fit.FitError, match="ended early"):
        session.send("echo after quit")


def test_check_thresholds_states_the_range_and_fails():
    thresholds = [{"code": -31, "rise": -0.0626, "fall_error": "every decision is one"},
                  {"code": 0, "rise": 0.0002, "fall": 0.0001},
                  {"code": 31, "rise_error": "every decision is zero", "fall": 0.0629}]
    with pytest.raises(fit.FitError, match=r"code -31, \+31 .* span -62.6 to 62.9 mV"):
        fit.check_thresholds(thresholds, needed=(-31, 0, 31))
    kept, missing = fit.check_thresholds(thresholds, needed=(0,))
    assert [result["code"] for result in kept] == [0]
    assert missing == [-31, 31]
    with pytest.raises(fit.FitError, match=r"code -16, \+16"):
        fit.check_thresholds(thresholds)
    assert "none after ones" in fit.describe_threshold(thresholds[0])


# Model bench output

def test_parse_figures_reads_numbers_and_hex():
    text = ("tb_model: run echo\ncalibration_us = 7.250\nstatus_a = 0x0000101c\nbits_each_way = 812344\n"
            "- V e r i l a t i o n   R e p o r t: Verilator 5.046\nsim_us = 1.5e1\n")
    figures = model_bench.parse_figures(text, "log")
    assert figures == {"calibration_us": 7.25, "status_a": 0x101C, "bits_each_way": 812344, "sim_us": 15.0}


def test_parse_figures_rejects_a_garbled_value():
    with pytest.raises(model_bench.ModelError):
        model_bench.parse_figures("calibration_us = 7.2.5\n", "log")
    with pytest.raises(model_bench.ModelError):
        model_bench.parse_figures("bit_errors = nan\n", "log")


def test_codes_of_needs_every_code():
    figures = {"code_a0": 17, "trim_a_a0": -3, "trim_b_a0": 4, "trim_d_a": 12, "tap_code_a0": -2,
               "clock_code_a": 18}
    assert model_bench.codes_of(figures, "run") == {"replica_code": 17, "trim_a": -3, "trim_b": 4,
                                                    "detect_trim": 12, "tap_code": -2, "clock_code": 18}
    del figures["tap_code_a0"]
    with pytest.raises(model_bench.ModelError, match="tap_code_a0"):
        model_bench.codes_of(figures, "run")


def test_missing_testbench_fails(tmp_path):
    (tmp_path / "model").mkdir()
    with pytest.raises(model_bench.ModelError):
        model_bench.sources(tmp_path)
    (tmp_path / "model/files.f").write_text("--timescale 1ps/1fs\nmodel/absent.sv\n")
    with pytest.raises(model_bench.ModelError, match="absent.sv"):
        model_bench.sources(tmp_path)


def test_fit_worker_count_from_the_environment(monkeypatch, tmp_path):
    for text in ("0", "two", "-1", "", "5"):
        monkeypatch.setenv("AUCBIDI_FIT_WORKERS", text)
        with pytest.raises(model_bench.ModelError, match="AUCBIDI_FIT_WORKERS"):
            model_bench.measure_and_fit("tt", tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
        print(f"worker count {text!r} rejected")


def test_model_build_runs_in_its_own_folder(tmp_path, monkeypatch):
    root = tmp_path / "project"
    for part in ("model", "rtl"):
        (root / part).mkdir(parents=True)
    (root / "model" / "tb_model.sv").write_text("module tb_model; endmodule\n")
    builds = []

    def fake_verilator(command, cwd=None, **options):
        builds.append(command)
        objects = Path(command[command.index("--Mdir") + 1])
        objects.mkdir(parents=True, exist_ok=True)
        (objects / "tb_model").write_text(f"binary {len(builds)}")
        return subprocess.CompletedProcess(command, 0, stdout="")

    monkeypatch.setattr(model_bench, "sources", lambda root: [str(root / "rtl" / "logic.sv")])
    monkeypatch.setattr(model_bench, "require_tools", lambda *names: None)
    monkeypatch.setattr(model_bench.subprocess, "run", fake_verilator)
    first = model_bench.build("tb_model", tmp_path / "a", root)
    second = model_bench.build("tb_model", tmp_path / "b", root, jobs=1)
    print("two builds:", first, second)
    assert len(builds) == 2
    assert first.parent == tmp_path / "a" / "obj" and second.parent == tmp_path / "b" / "obj"
    assert first.read_text() == "binary 1" and second.read_text() == "binary 2"
    assert builds[0][builds[0].index("-j") + 1] == "2" and builds[1][builds[1].index("-j") + 1] == "1"
