# Lane bench tests

import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

import bench_runs

from aucbidi import lane, measure, prbs

ROOT = Path(__file__).resolve().parent.parent
UI = lane.UI


def run_lane(tmp_path, **changes):
    return bench_runs.run_bench("aucbidi.lane", tmp_path, **changes)


def ready_files(tmp_path):
    return bench_runs.ready_files(tmp_path)


# Start-up errors

def test_lane_without_signoff(tmp_path):
    result = run_lane(tmp_path)
    assert result.returncode == 1
    assert "not set: SIGNOFF_HEADER" in result.stderr


def test_lane_unknown_corner(tmp_path):
    settings = ready_files(tmp_path)
    settings["SIGNOFF_CORNER"] = "nokit"
    result = run_lane(tmp_path, **settings)
    assert result.returncode == 1
    assert "unknown corner 'nokit'" in result.stderr


def test_lane_missing_netlist(tmp_path):
    settings = ready_files(tmp_path)
    Path(settings["SIGNOFF_NETLIST"]).unlink()
    result = run_lane(tmp_path, **settings)
    assert result.returncode == 1
    assert "missing file" in result.stderr and "cells.spice" in result.stderr


# Clock-to-data skew

def delay(seconds):
    return lambda freqs: np.exp(-2j * np.pi * freqs * seconds)


def test_skew_of_pure_delay_is_zero():
    for seconds in (75e-12, 160e-12):
        assert abs(lane.clock_skew(delay(seconds))) < 0.2e-12


def test_skew_of_low_pass_against_time_domain():
    tau = 15e-12
    low_pass = lambda freqs: np.exp(-2j * np.pi * freqs * 75e-12) / (1 + 2j * np.pi * freqs * tau)

    # filter the pulse by direct convolution with the exponential response
    step = 0.05e-12
    time = np.arange(0, 400e-12, step)
    edge = 20e-12
    pulse = np.clip(np.minimum((time + edge / 2) / edge, (UI + edge / 2 - time) / edge), 0, 1)
    kernel = np.exp(-time / tau) * step / tau
    response = np.convolve(pulse, kernel)[:time.size]
    top = np.flatnonzero(response >= 0.98 * response.max())
    peak = 0.5 * (time[top[0]] + time[top[-1]])
    phase_delay = np.arctan(2 * np.pi * 8e9 * tau) / (2 * np.pi * 8e9)
    expected = peak - UI / 2 - phase_delay

    assert expected > 2e-12
    assert lane.clock_skew(low_pass) == pytest.approx(expected, abs=0.3e-12)


# Codes and far placement

def test_sign_magnitude_trims():
    assert lane.sign_magnitude(5) == 37
    assert lane.sign_magnitude(-5) == 5
    assert lane.sign_magnitude(0) == 0
    assert lane.sign_magnitude(31) == 63
    assert lane.sign_magnitude(-31) == 31
    for wrong in (32, -32):
        with pytest.raises(lane.LaneError):
            lane.sign_magnitude(wrong)


def pad_waveform(setup, bit0_edge, invert=False):
    """Own pad of the near stream with 15 ps edges, bit 0 starting at bit0_edge."""
    near = lane.near_stream(setup)
    time = np.arange(0, setup.stop, 0.25e-12)
    index = np.floor((time - bit0_edge) / UI).astype(int)
    levels = np.where(index < 0, 0.0, np.where(near[np.clip(index, 0, near.size - 1)] == 1, 0.1, -0.1))
    kernel = np.ones(60) / 60
    pad = np.convolve(levels, kernel)[:time.size]
    pad = -pad if invert else pad
    return near, {"time": time, "v(datap)": pad / 2, "v(datan)": -pad / 2}



def test_twos_complement_tap_codes():
    assert lane.twos_complement(-3) == 0b11101
    assert lane.twos_complement(3) == 0b00011
    assert lane.twos_complement(-16) == 0b10000
    assert lane.twos_complement(15) == 0b01111
    assert lane.twos_complement(0) == 0
    for wrong in (16, -17, 40):
        with pytest.raises(lane.LaneError):
            lane.twos_complement(wrong)


def test_deck_drives_the_tap_code(tmp_path):
    setup = lane.Setup("tt", silent_bits=8, duplex_bits=8, tap_code=-3)
    text, _, _ = lane.lane_deck(setup, Path("header.spice"), Path("cells.spice"), tmp_path)
    levels = {index: re.search(rf"^vtap{index} tap{index} 0 (.*)$", text, re.M)[1] for index in range(5)}
    print("tap code -3 drives " + ", ".join(f"tap{index} {level}" for index, level in levels.items()))
    assert [levels[index] != "0" for index in (4, 3, 2, 1, 0)] == [True, True, True, False, True]
    assert "code0 tap4 tap3 tap2 tap1 tap0" in text


# Data pins from the transmit gearbox

def test_tx_words_put_the_first_bit_in_bit_15():
    bits = np.zeros(32, dtype=int)
    bits[[0, 15, 17]] = 1
    assert list(lane.tx_words(bits)) == [0x8001, 0x4000]
    for wrong in (np.ones(24, dtype=int), np.zeros(0, dtype=int), np.full(16, 2)):
        with pytest.raises(lane.LaneError):
            lane.tx_words(wrong)


def test_gearbox_bytes_send_the_first_bit_on_d7(tmp_path):
    # bits 0 and 9 and 22: first bit of byte 0, second of byte 1, seventh of byte 2
    bits = np.zeros(48, dtype=int)
    bits[[0, 9, 22]] = 1
    pins = lane.gearbox_bytes(bits, tmp_path)
    print("gearbox bytes, d7 on the left:\n" + "\n".join("".join(map(str, row[::-1])) for row in pins))
    assert pins.shape == (6, 8)
    expected = np.zeros((6, 8), dtype=int)
    expected[0, 7] = expected[1, 6] = expected[2, 1] = 1
    assert np.array_equal(pins, expected)


def test_gearbox_bytes_follow_the_stream_in_order(tmp_path):
    stream = prbs.prbs7(160, seed=lane.NEAR_SEED)
    pins = lane.gearbox_bytes(stream, tmp_path)
    assert np.array_equal(pins[:, ::-1].reshape(-1), stream)


def test_gearbox_bytes_need_the_source(tmp_path, monkeypatch):
    monkeypatch.setattr(lane, "GEARBOX_SOURCE", tmp_path / "missing.sv")
    with pytest.raises(lane.LaneError):
        lane.gearbox_bytes(np.zeros(16, dtype=int), tmp_path / "run")


def test_gearbox_bytes_need_every_byte(tmp_path, monkeypatch):
    short = tmp_path / "gearbox_source.sv"
    text = lane.GEARBOX_SOURCE.read_text()
    assert "printed == 2 * count" in text
    short.write_text(text.replace("printed == 2 * count", "printed == count"))
    monkeypatch.setattr(lane, "GEARBOX_SOURCE", short)
    with pytest.raises(lane.LaneError, match="printed 2 bytes, not 4"):
        lane.gearbox_bytes(np.zeros(32, dtype=int), tmp_path / "run")


def pin_levels(text, pin, instants):
    """Levels of a data pin's inverted PWL source at some instants, as the pin's bits."""
    body = re.search(rf"^vd{pin} \S+ 0 pwl\((.*?)\)$", text, re.M | re.S)[1].split()
    times = np.array([float(word) for word in body[0::2]])
    levels = np.array([float(re.match(r"\{([0-9.]+)\*vdd\}", word)[1]) for word in body[1::2]])
    return [1 - int(levels[np.flatnonzero(times <= instant)[-1]]) for instant in instants]


def test_deck_sends_each_byte_from_d7(tmp_path):
    setup = lane.Setup("tt", silent_bits=8, duplex_bits=8)
    text, near, _ = lane.lane_deck(setup, Path("header.spice"), Path("cells.spice"), tmp_path)
    middles = setup.word_launch + (np.arange(6) + 0.5) * lane.WORD_PERIOD
    for pin in range(8):
        assert pin_levels(text, pin, middles) == list(near[7 - pin:48:8]), f"pin d{pin}"


def test_own_launch_finds_bit_zero():
    setup = lane.Setup("tt", settle=1e-9, silent_bits=48, duplex_bits=0, far_silent=True)
    for bit0_edge in (37.3e-12, 90.1e-12):
        near, data = pad_waveform(setup, bit0_edge)
        found = lane.own_launch(setup, data, near)
        print(f"own launch: bit 0 edge {bit0_edge * 1e12:.2f} ps, found {found * 1e12:.2f} ps")
        # the filtered pad crosses zero 7.5 ps after each boundary
        assert found == pytest.approx(bit0_edge + 7.5e-12, abs=0.5e-12)


def test_own_launch_rejects_an_inverted_pad():
    setup = lane.Setup("tt", settle=1e-9, silent_bits=48, duplex_bits=0, far_silent=True)
    near, data = pad_waveform(setup, 37.3e-12, invert=True)
    with pytest.raises((lane.LaneError, measure.MeasureError)):
        lane.own_launch(setup, data, near)


def test_own_launch_needs_edges():
    setup = lane.Setup("tt", settle=1e-9, silent_bits=48, duplex_bits=0, far_silent=True)
    time = np.arange(0, setup.stop, 1e-12)
    data = {"time": time, "v(datap)": np.full(time.size, 0.1), "v(datan)": np.zeros(time.size)}
    with pytest.raises(lane.LaneError):
        lane.own_launch(setup, data, lane.near_stream(setup))


def test_far_placement_reaches_alignment_and_phase():
    setup = lane.Setup("tt", buffer_delay=7.4e-12, skew=7.4e-12)
    step = UI / 16
    for alignment, phase, launch in ((73, 15, 1.2345e-9), (5, 2, 1.31e-9)):
        far_phase, start, rotation = lane.far_placement(setup, launch, alignment, phase, 9.5)
        offset = (setup.far_start + far_phase + setup.buffer_delay + UI / 2 - setup.skew
                  - (launch - 9.5 * step)) / step - 128
        print(f"alignment {alignment}, phase {phase}: far phase {far_phase * 1e12:.3f} ps, "
              f"start {start}, rotation {rotation}")
        assert 0 <= far_phase < UI
        assert round(offset) % 16 == phase
        assert abs(offset - round(offset)) < 1e-6
        assert round(offset) // 16 == start
        assert (start - rotation) % 127 == alignment


# Silent and duplex runs

def source_times(text, name):
    """Corner times of a PWL source in a deck."""
    body = re.search(rf"^v{name} \S+ 0 pwl\((.*?)\)$", text, re.M | re.S)[1]
    return np.array([float(word[:-1]) * 1e-12 for word in body.replace("+", " ").split()[0::2]])


def test_duplex_run_matches_one_long_run(tmp_path):
    setup = lane.Setup("tt", far_phase=21.3e-12, far_rotation=40, buffer_delay=7e-12, skew=7e-12)
    duplex = lane.duplex_setup(setup)
    print(f"duplex run: far end starts at {duplex.far_start * 1e9:.4f} ns, "
          f"near stream rotated by {duplex.near_rotation}")
    assert duplex.far_start == pytest.approx(setup.far_start - lane.DUPLEX_ADVANCE * UI)
    assert lane.DUPLEX_ADVANCE % 8 == 0
    assert duplex.far_start >= setup.settle

    # every near bit of the long run reaches the duplex run DUPLEX_ADVANCE UI sooner
    long_near = lane.near_stream(setup)
    short_near = lane.near_stream(duplex)
    assert np.array_equal(short_near[:200], long_near[lane.DUPLEX_ADVANCE:lane.DUPLEX_ADVANCE + 200])

    # the far data keeps its rotation and moves with the far start; the far clock keeps its phase
    long_text, _, long_far = lane.lane_deck(setup, Path("header.spice"), Path("cells.spice"), tmp_path / "long")
    short_text, _, short_far = lane.lane_deck(duplex, Path("header.spice"), Path("cells.spice"), tmp_path / "short")
    assert np.array_equal(long_far, short_far)
    shift = lane.DUPLEX_ADVANCE * UI
    assert source_times(short_text, "fdatap")[1] == pytest.approx(source_times(long_text, "fdatap")[1] - shift,
                                                                 abs=1e-15)
    assert source_times(short_text, "fclockp")[1] == pytest.approx(source_times(long_text, "fclockp")[1],
                                                                  abs=1e-15)


def test_duplex_run_needs_a_silent_span_to_advance():
    setup = lane.Setup("tt", silent_bits=lane.DUPLEX_ADVANCE - 8)
    with pytest.raises(lane.LaneError):
        lane.duplex_setup(setup)


def test_silent_run_keeps_the_silent_span():
    setup = lane.Setup("tt", far_phase=21.3e-12)
    silent = lane.silent_setup(setup)
    timing = lane.timing_window(setup)
    print(f"silent run to {silent.stop * 1e9:.4f} ns, timing run to {timing.stop * 1e9:.4f} ns")
    assert silent.far_silent and timing.far_silent
    assert silent.silent_span == setup.silent_span
    assert silent.stop == pytest.approx(setup.far_start + 2 * UI)
    assert timing.stop == pytest.approx(4.5e-9)
    assert silent.far_phase == setup.far_phase


RC_DECK = """rc pause test
v1 a 0 pwl(0 0 1n 1 2n 0)
r1 a b 1k
c1 b 0 1p
.tran 1p 3n 0 10p uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata lane.txt v(b)
echo lane_done
.endc
.end
"""


def test_spice_run_finishes_with_its_cpu(tmp_path):
    runs = [lane.SpiceRun(tmp_path / name, "lane", RC_DECK) for name in ("one", "two")]
    for run in runs:
        output = run.finish()
        assert "lane_done" in output
        assert run.cpu >= 0
    whole = measure.read_wrdata(tmp_path / "two" / "lane.txt")
    print(f"two runs side by side, lane.txt to {whole['time'][-1] * 1e9:.3f} ns")
    assert whole["time"][-1] == pytest.approx(3e-9)


def test_spice_run_without_its_marker_fails(tmp_path):
    with pytest.raises(lane.LaneError, match="did not finish"):
        lane.SpiceRun(tmp_path, "lane", RC_DECK.replace("echo lane_done\n", "")).finish()


def test_spice_run_stopped_early_is_reaped(tmp_path):
    run = lane.SpiceRun(tmp_path, "lane", RC_DECK.replace("3n 0 10p", "3u 0 10p"))
    run.stop()
    assert not run.running()


def test_spice_run_stopped_by_a_fault_fails(tmp_path):
    text = RC_DECK.replace(".tran 1p 3n 0 10p uic", ".tran 1p 3n 0 10p uic\nxmissing a b nosuch")
    with pytest.raises(lane.LaneError):
        lane.SpiceRun(tmp_path, "lane", text).finish()


# Energy grouping

def test_energy_counts_clock_driver_at_an_eighth():
    setup = lane.Setup("tt", settle=0.5e-9, silent_bits=16, duplex_bits=64)
    time = np.linspace(0, setup.stop, 2001)
    data = {"time": time}
    for level in lane.LEVELS:
        milliamps = 8 if level in ("ctx", "crep") else 1
        data[f"i(v{level})"] = np.full(time.size, -milliamps * 1e-3)
    joules, power = lane.energy(setup, data, 0.7)

    # nine groups at 0.7 mW each once the clock lane's transmit is weighted
    assert joules == pytest.approx(9 * 0.7e-3 * UI, rel=1e-6)
    assert power["ctx"] == pytest.approx(0.7e-3, rel=1e-6)
    assert power["drv"] == pytest.approx(0.7e-3, rel=1e-6)


# Receivers on synthetic waveforms

def square(time, first_rise, period, vdd):
    phase = np.mod(time - first_rise, period) / period
    return np.where(phase < 0.5, vdd, 0.0)


def near_waveforms(setup, far_bits, vdd=0.7, amplitude=0.06, echo=0.005, flip=None, lead=3):
    """Clocks, summing output and latched decisions for a known far stream."""
    step = 0.5e-12
    time = np.arange(0, setup.stop + step, step)
    first = 2 * UI + 10e-12
    instants = first + UI * np.arange(int((setup.stop - first) / UI))

    # summing output: silent echo of alternating sign, then the far bits
    values = np.empty(instants.size)
    index = np.round((instants - setup.far_start) / UI).astype(int) - lead
    duplex = index >= 0
    values[~duplex] = echo * np.where(np.arange(np.sum(~duplex)) % 2, 1, -1)
    bits = far_bits[np.clip(index[duplex], 0, far_bits.size - 1)]
    values[duplex] = np.where(bits == 1, amplitude, -amplitude)
    summed = np.interp(time, instants, values)

    # slicers hold their decision until their next instant
    decisions = (values > 0).astype(float)
    if flip is not None:
        decisions[flip] = 1 - decisions[flip]
    latched = np.zeros((2, time.size))
    for count, instant in enumerate(instants):
        slot = count % 2
        latched[slot][time >= instant + 20e-12] = decisions[count] * vdd
    return {"time": time,
            "v(xend.xlane.sump)": 0.45 + summed / 2, "v(xend.xlane.sumn)": 0.45 - summed / 2,
            "v(clk)": square(time, first, 2 * UI, vdd), "v(clkb)": square(time, first + UI, 2 * UI, vdd),
            "v(xend.xlane.qa)": latched[0], "v(xend.xlane.qb)": latched[1]}, instants


def test_near_receiver_known_eye():
    setup = lane.Setup("tt", settle=0.5e-9, silent_bits=32, duplex_bits=160)
    far_bits = prbs.prbs7(setup.duplex_bits + 8, seed=lane.FAR_SEED)
    data, _ = near_waveforms(setup, far_bits)
    result = lane.near_receiver(setup, data, far_bits, 0.7)
    assert result["errors"] == 0
    assert result["compared"] > 140
    assert result["height"] == pytest.approx(0.12, abs=1e-3)
    assert abs(result["offset"]) < 0.02


def test_silent_echo_known_level():
    setup = lane.Setup("tt", settle=0.5e-9, silent_bits=32, duplex_bits=160)
    far_bits = prbs.prbs7(setup.duplex_bits + 8, seed=lane.FAR_SEED)
    for echo in (0.005, 0.011):
        data, _ = near_waveforms(setup, far_bits, echo=echo)
        result = lane.silent_echo(setup, data, 0.7)
        print(f"echo {echo * 1e3:.1f} mV: {result['echo'] * 1e3:.3f} mV at the instants, "
              f"{result['echo_all'] * 1e3:.3f} mV over every phase")
        assert result["echo"] == pytest.approx(echo, abs=1e-4)
        assert result["echo_all"] == pytest.approx(echo, abs=1e-4)


def test_silent_echo_reads_far_bits_in_its_span():
    setup = lane.Setup("tt", settle=0.5e-9, silent_bits=32, duplex_bits=160)
    far_bits = prbs.prbs7(setup.duplex_bits + 8, seed=lane.FAR_SEED)
    data, _ = near_waveforms(setup, far_bits)
    late = replace(setup, settle=setup.far_start - 2 * UI, silent_bits=8)
    assert lane.silent_echo(late, data, 0.7)["echo_all"] > 0.02


def test_silent_echo_needs_a_silent_span():
    setup = lane.Setup("tt", settle=0.5e-9, silent_bits=32, duplex_bits=160)
    far_bits = prbs.prbs7(setup.duplex_bits + 8, seed=lane.FAR_SEED)
    data, _ = near_waveforms(setup, far_bits)
    after = replace(setup, settle=setup.stop + UI)
    with pytest.raises(measure.MeasureError):
        lane.silent_echo(after, data, 0.7)


def test_near_receiver_counts_a_wrong_decision():
    setup = lane.Setup("tt", settle=0.5e-9, silent_bits=32, duplex_bits=160)
    far_bits = prbs.prbs7(setup.duplex_bits + 8, seed=lane.FAR_SEED)
    _, instants = near_waveforms(setup, far_bits)
    flip = int(np.searchsorted(instants, setup.far_start + 40 * UI))
    data, _ = near_waveforms(setup, far_bits, flip=flip)
    assert lane.near_receiver(setup, data, far_bits, 0.7)["errors"] == 1


def test_far_receiver_samples_after_the_buffer_delay():
    setup = lane.Setup("tt", settle=0.5e-9, silent_bits=32, duplex_bits=160)
    setup.buffer_delay = 9e-12
    near_bits = prbs.prbs7(400, seed=lane.NEAR_SEED)
    step = 0.5e-12
    time = np.arange(0, setup.stop + step, step)

    # clock crossings every UI at the far pad; data settled only near crossing plus delay
    crossings = 40e-12 + UI * np.arange(int(setup.stop / UI) + 1)
    clock = np.interp(time, crossings[:-1] + UI / 2, 0.1 * np.where(np.arange(crossings.size - 1) % 2, 1, -1))
    centres = crossings + setup.buffer_delay
    offset = 30
    bits = near_bits[offset:offset + centres.size]
    data_values = np.where(bits == 1, 0.05, -0.05)

    # return to zero: the bit holds within 15 ps of its centre, so late sampling fails
    corners = np.repeat(centres, 4) + np.tile([-20e-12, -15e-12, 15e-12, 20e-12], centres.size)
    levels = np.repeat(data_values, 4) * np.tile([0, 1, 1, 0], centres.size)
    signal = np.interp(time, corners, levels)
    zeros = np.zeros(time.size)
    data = {"time": time, "v(fclock_padp)": clock / 2, "v(fclock_padn)": -clock / 2,
            "v(fclock_srcp)": zeros, "v(fclock_srcn)": zeros,
            "v(fdata_padp)": signal / 2, "v(fdata_padn)": -signal / 2,
            "v(fdata_srcp)": zeros, "v(fdata_srcn)": zeros}
    result = lane.far_receiver(setup, data, near_bits)
    assert result["errors"] == 0
    assert result["compared"] > 140

    # a far end that waits 31 ps too long reads only zeros, which no alignment explains
    setup.buffer_delay = 40e-12
    with pytest.raises(measure.MeasureError, match="undecided"):
        lane.far_receiver(setup, data, near_bits)


def deser_waveforms(setup, far_bits, order=range(7, -1, -1), flip=None, vdd=0.7):
    """clk2 and rx7..rx0 holding successive words of a known stream."""
    step = 1e-12
    time = np.arange(0, setup.stop + step, step)
    first = 100e-12
    starts = first + lane.WORD_PERIOD * np.arange(int((setup.stop - first) / lane.WORD_PERIOD) + 1)
    data = {"time": time, "v(clk2)": square(time, first, lane.WORD_PERIOD, vdd)}
    # far bit k arrives three bits after its slot in the full-duplex window
    ahead = int(round((setup.far_start - first) / UI)) + 3
    stream = np.zeros(8 * starts.size, dtype=int)
    stream[ahead:ahead + far_bits.size] = far_bits[:stream.size - ahead]
    for position, index in enumerate(order):
        levels = np.zeros(time.size)
        for count, start in enumerate(starts):
            bit = stream[8 * count + position]
            if flip is not None and count == flip and position == 3:
                bit = 1 - bit
            levels[(time >= start + 20e-12) & (time < start + lane.WORD_PERIOD + 20e-12)] = bit * vdd
        data[f"v(rx{index})"] = levels
    return data


def test_deserialised_words_in_arrival_order():
    setup = lane.Setup("tt", settle=0.5e-9, silent_bits=32, duplex_bits=200)
    far_bits = prbs.prbs7(setup.duplex_bits + 8, seed=lane.FAR_SEED)
    result = lane.deserialised(setup, deser_waveforms(setup, far_bits), far_bits, 0.7)
    assert result["errors"] == 0
    assert result["compared"] >= 150


def test_deserialised_counts_a_wrong_bit():
    setup = lane.Setup("tt", settle=0.5e-9, silent_bits=32, duplex_bits=200)
    far_bits = prbs.prbs7(setup.duplex_bits + 8, seed=lane.FAR_SEED)
    data = deser_waveforms(setup, far_bits, flip=15)
    assert lane.deserialised(setup, data, far_bits, 0.7)["errors"] == 1


def test_deserialised_reversed_word_fails():
    setup = lane.Setup("tt", settle=0.5e-9, silent_bits=32, duplex_bits=200)
    far_bits = prbs.prbs7(setup.duplex_bits + 8, seed=lane.FAR_SEED)
    data = deser_waveforms(setup, far_bits, order=range(8))
    try:
        result = lane.deserialised(setup, data, far_bits, 0.7)
    except measure.MeasureError:
        return
    assert result["errors"] > 20
