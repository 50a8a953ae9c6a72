# Clock detector bench

import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from aucbidi import farend, fit, lane, measure, mismatch

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"
UI = lane.UI
PERIOD = 2 * UI
RAMP = lane.RAMP
SUPPLIES = ("ctx", "crep", "csum", "cbuf", "load")

# Sequencer constants of the detector steps, in word cycles and samples
THRESHOLD_STEPS = 13
ZERO_SAMPLES = 16
ZERO_STEPS = 640 // 13
REVERSALS = 3
SCAN_SAMPLES = 64
SCAN_PASS = 56
CLOCK_CODE_RESET = 16
DETECT_PHASES = 4
FAR_PHASES = 16

# Bench timing: the lane settles for this long after power-up, and a decision
# counts only this long after its control or far phase changed. With the far
# pad open the line charges through the driver alone, which takes twice as long.
SETTLE = 0.6e-9
OPEN_SETTLE = 1.2e-9
GUARD = 100e-12

# The far clock changes phase this much before a segment starts, about the
# line's delay at 8 GHz, so the change reaches this end's pad with the segment.
LINE_DELAY = 75e-12

# The detector runs at 2 GHz, and det is read this long after its clock rises
DETECT_PERIOD = 4 * PERIOD
READ = 200e-12


class DetectorError(RuntimeError):
    pass


def say(text):
    print(f"detector: {text}", flush=True)


def code_bits(value):
    """Six trim lines (td5 first) of a signed trim, sign and magnitude."""
    return lane.bits_of(lane.sign_magnitude(value), 6)


# Bench sources

def stepped(name, node, levels, times, edge=10e-12):
    """A control line that rises with the supply and then takes levels[k] from times[k]."""
    if len(levels) != len(times) or not levels:
        raise DetectorError(f"{name}: {len(levels)} levels for {len(times)} times")
    points = [(0.0, 0.0), (RAMP, levels[0])]
    for level, time in zip(levels[1:], times[1:]):
        if level != points[-1][1]:
            if time - edge / 2 <= points[-1][0]:
                raise DetectorError(f"{name}: a step at {time:.4e} s comes too soon")
            points += [(time - edge / 2, points[-1][1]), (time + edge / 2, level)]
    values = " ".join(f"{time:.6e} {{{level:g}*vdd}}" for time, level in points)
    return f"v{name} {node} 0 pwl({values})\n"


def clock_edges(phases, dwell, start, stop):
    """Edge times of the far clock, one UI apart, late by phases[k] in segment k.

    Segment k starts at start + k * dwell. The clock runs from time zero at the
    first phase and holds the last phase until stop.
    """
    phases = np.asarray(phases, dtype=float)
    if phases.size == 0 or dwell <= 0:
        raise DetectorError("the far clock needs at least one phase and a positive dwell")
    edges = []
    k = 0
    while True:
        nominal = k * UI
        segment = int(np.clip(np.floor((nominal - start) / dwell), 0, phases.size - 1)) if nominal >= start else 0
        edge = nominal + phases[segment]
        if edge > stop:
            break
        if edge > UI / 2 and (not edges or edge - edges[-1] > UI / 2):
            edges.append(edge)
        k += 1
    return np.array(edges)


def clock_points(edges, edge, high, low, stop):
    """PWL points of one leg of a clock toggling at the edges, starting high."""
    points = [(0.0, high)]
    level = high
    for time in edges[edges + edge / 2 < stop]:
        other = low if level == high else high
        points += [(time - edge / 2, level), (time + edge / 2, other)]
        level = other
    points.append((stop, level))
    return np.array(points)


def far_end(kind, setup, edges=None):
    """Far end: a clock behind 50 ohm, a silent matched source, or an open pad."""
    text = "* far end\n"
    if kind == "clock":
        positive = clock_points(edges, setup.edge, setup.far_high, setup.far_low, setup.stop)
        negative = clock_points(edges, setup.edge, setup.far_low, setup.far_high, setup.stop)
        text += (f"vfarp far_srcp 0 pwl({farend.pwl_text(positive)})\n"
                 f"vfarn far_srcn 0 pwl({farend.pwl_text(negative)})\n")
    elif kind == "silent":
        middle = (setup.far_high + setup.far_low) / 2
        text += f"vfarp far_srcp 0 {middle:g}\nvfarn far_srcn 0 {middle:g}\n"
    elif kind != "open":
        raise DetectorError(f"unknown far end {kind!r}")
    if kind != "open":
        text += "rfarp far_srcp far_padp 50\nrfarn far_srcn far_padn 50\n"
    text += "cfarp far_padp 0 {150f*cscale}\ncfarn far_padn 0 {150f*cscale}\n"
    return text


# Clock lane deck

# The bit-lane's two slicers load clk and clkb. Each deserialiser clock input is
# one inverter of three or four fins, so a kit INVx1 stands in for it, and
# another takes det as the logic's flip-flop would.
LOADS = """vsense sense 0 0.45
xsla sense sense clk 0 0 0 0 0 0 qa qab vdd_load 0 slicer
xslb sense sense clkb 0 0 0 0 0 0 qb qbb vdd_load 0 slicer
xclk4a 0 vdd_load clk4 clk4a INVx1_ASAP7_75t_L
xclk4b 0 vdd_load clk4 clk4b INVx1_ASAP7_75t_L
xclk2a 0 vdd_load clk2 clk2a INVx1_ASAP7_75t_L
xclk2b 0 vdd_load clk2 clk2b INVx1_ASAP7_75t_L
xdetload 0 vdd_load det detload INVx1_ASAP7_75t_L"""

@dataclass
class Case:
    name: str
    far: str = "silent"
    muted: bool = False
    shorted: bool = False
    codes: list = field(default_factory=lambda: [0])
    phases: list = field(default_factory=lambda: [0])
    far_phases: list = field(default_factory=lambda: [0.0])
    dwell: float = 6 * PERIOD
    settle: float = SETTLE
    clock_code: int = CLOCK_CODE_RESET
    edge: float = 20e-12
    far_high: float = 0.46
    far_low: float = 0.24

    @property
    def segments(self):
        return max(len(self.codes), len(self.phases), len(self.far_phases))

    @property
    def stop(self):
        return self.settle + self.segments * self.dwell + READ + 20e-12

    def segment_starts(self):
        return self.settle + self.dwell * np.arange(self.segments)

    def per_segment(self, values):
        if len(values) not in (1, self.segments):
            raise DetectorError(f"{self.name}: {len(values)} values for {self.segments} segments")
        return list(values) * self.segments if len(values) == 1 else list(values)


def deck_text(case, header, netlist, skew, clocklane):
    starts = list(case.segment_starts())
    deck = [f"aucbidi clock detector, {case.name}", f".include {header}", f".include {netlist}",
            f".include {clocklane}", f".include {SPICE / 'channel.sp'}"]

    # supplies ramped from zero
    text = lane.static("bench", "vbench", 1)
    for level in SUPPLIES:
        text += lane.static(level, f"vdd_{level}", 1)
    deck.append(text)

    # this end's 8 GHz phases: ck8d in quadrature for the detector, ck8q late by the line's skew to launch the clock
    text = ""
    for name, rise in (("ck8", 31.25e-12), ("ck8d", 62.5e-12), ("ck8q", 62.5e-12 + skew)):
        text += lane.clock_source(name, name, PERIOD, rise, False)
        text += lane.clock_source(name + "b", name + "b", PERIOD, rise, True)
    deck.append(text)

    # static controls and the stepped trim and phase lines
    text = lane.static("en", "en", 1) + lane.static("rmute", "rmute", 0)
    text += lane.static("mute", "mute", int(case.muted)) + lane.static("short", "short", int(case.shorted))
    for index, bit in zip((2, 1, 0), lane.bits_of(4, 3)):
        text += lane.static(f"cm{index}", f"cm{index}", bit)
    for index, bit in zip((4, 3, 2, 1, 0), lane.bits_of(case.clock_code, 5)):
        text += lane.static(f"code{index}", f"code{index}", bit)
    codes = [code_bits(code) for code in case.per_segment(case.codes)]
    for position, index in enumerate((5, 4, 3, 2, 1, 0)):
        text += stepped(f"td{index}", f"td{index}", [bits[position] for bits in codes], starts)
    phases = case.per_segment(case.phases)
    text += stepped("phase1", "phase1", [phase >> 1 & 1 for phase in phases], starts)
    text += stepped("phase0", "phase0", [phase & 1 for phase in phases], starts)
    deck.append(text)

    # the clock lane and its next stages
    deck.append("xclock ck8 ck8b ck8q ck8qb ck8d ck8db clockp clockn clk clkb clk4 clk2 det detb\n"
                "+ en mute rmute short phase1 phase0 cm2 cm1 cm0 code4 code3 code2 code1 code0\n"
                "+ td5 td4 td3 td2 td1 td0 vdd_ctx vdd_crep vdd_csum vdd_cbuf 0 clocklane")
    deck.append(LOADS)

    # line and far end
    deck.append("xline clockp clockn far_padp far_padn 0 stripline_12mm")
    edges = None
    if case.far == "clock":
        offsets = np.asarray(case.per_segment(case.far_phases), dtype=float)
        edges = clock_edges(offsets, case.dwell, case.settle - LINE_DELAY, case.stop)
    deck.append(far_end(case.far, case, edges))

    # run and write waveforms
    saved = ["v(xclock.clkinp)", "v(xclock.clkinn)", "v(xclock.dclk)", "v(det)", "v(clk)",
             "v(clockp)", "v(clockn)", "v(far_padp)", "v(far_padn)"]
    deck += [".save " + " ".join(saved),
             ".options method=gear reltol=1e-3 rshunt=1e9",
             f".tran 1p {case.stop:.6e} 0 2p uic",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
             f"wrdata {case.name}.txt " + " ".join(saved),
             f"echo {case.name}_done", ".endc", ".end"]
    return "\n".join(deck) + "\n"


# Static threshold of the detector slicer, four ramp units at one trim code

THRESHOLD_WINDOWS = ((0.010, 0.042), (0.040, 0.072), (0.070, 0.102), (0.100, 0.132))
RAMP_START = 0.8e-9
RAMP_STOP = 4.8e-9


def threshold_deck(code, header, netlist, clocklane):
    """Summing copy and detector slicer behind resistive sources, the pad pair ramping up.

    Two slicers a unit, on opposite phases of a 2 GHz clock, give four
    decisions a nanosecond on each ramp.
    """
    deck = ["aucbidi detector threshold", f".include {header}", f".include {netlist}", f".include {clocklane}",
            "vdd vdd 0 pwl(0 0 100p {vdd})",
            f"vclk clk_src 0 pulse({{vdd}} 0 20p 10p 10p {DETECT_PERIOD / 2 * 1e12 - 10:g}p {DETECT_PERIOD * 1e12:g}p)",
            f"vclkb clkb_src 0 pulse(0 {{vdd}} 20p 10p 10p {DETECT_PERIOD / 2 * 1e12 - 10:g}p {DETECT_PERIOD * 1e12:g}p)",
            "xclk 0 vdd clk_src clk INVx2_ASAP7_75t_L", "xclkb 0 vdd clkb_src clkb INVx2_ASAP7_75t_L",
            "xen 0 vdd 0 en INVx2_ASAP7_75t_L",
            "vrep rep_src 0 0.375"]

    # trim lines through the register's output resistance
    for index, bit in zip((5, 4, 3, 2, 1, 0), code_bits(code)):
        deck.append(f"vtrim{index} trim_src{index} 0 {{{bit}*vdd}}")
        deck.append(f"rtrim{index} trim_src{index} trim{index} {{1k*rscale}}")
    trims = " ".join(f"trim{index}" for index in (5, 4, 3, 2, 1, 0))

    # each unit holds below its window, then ramps through it
    for unit, (low, high) in enumerate(THRESHOLD_WINDOWS):
        for leg, sign in (("p", 1), ("n", -1)):
            level = lambda value: 0.375 + sign * value / 2
            deck.append(f"vpad{leg}{unit} pad{leg}_src{unit} 0 pwl(0 {level(-0.1):.4f} {RAMP_START - 100e-12:.4e} "
                        f"{level(-0.1):.4f} {RAMP_START:.4e} {level(low):.4f} {RAMP_STOP:.4e} {level(high):.4f})")
            deck.append(f"rpad{leg}{unit} pad{leg}_src{unit} pad{leg}{unit} 25")
            deck.append(f"rrep{leg}{unit} rep_src rep{leg}{unit} 100")
        deck.append(f"xshort{unit} padp{unit} padn{unit} repp{unit} repn{unit} 0 sinp{unit} sinn{unit} "
                    f"rinp{unit} rinn{unit} vdd 0 summing_short")
        deck.append(f"xsum{unit} sinp{unit} sinn{unit} rinp{unit} rinn{unit} en sump{unit} sumn{unit} vdd 0 sum_amp")
        for slicer, clock in (("a", "clk"), ("b", "clkb")):
            deck.append(f"xsl{slicer}{unit} sump{unit} sumn{unit} {clock} {trims} q{slicer}{unit} "
                        f"qb{slicer}{unit} vdd 0 slicer")
            deck.append(f"xload{slicer}{unit} 0 vdd q{slicer}{unit} load{slicer}{unit} INVx1_ASAP7_75t_L")

    saved = ["v(clk)", "v(clkb)"] + [f"v({node}{unit})" for unit in range(len(THRESHOLD_WINDOWS))
                                     for node in ("sump", "sumn", "qa", "qb")]
    deck += [".save " + " ".join(saved),
             ".options method=gear reltol=1e-3 rshunt=1e9",
             f".tran 1p {RAMP_STOP + READ + 20e-12:.6e} 0 2p uic",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
             "wrdata threshold.txt " + " ".join(saved), "echo threshold_done", ".endc", ".end"]
    return "\n".join(deck) + "\n"


def read_threshold(data, vdd):
    """Slicer input at which the rising ramps turn the decisions to one."""
    time = data["time"]
    inputs, decisions = [], []
    for unit in range(len(THRESHOLD_WINDOWS)):
        summed = data[f"v(sump{unit})"] - data[f"v(sumn{unit})"]
        for slicer, clock in (("a", "v(clk)"), ("b", "v(clkb)")):
            edges = measure.crossings(time, data[clock], vdd / 2, "rise")
            edges = edges[(edges > RAMP_START) & (edges < RAMP_STOP)]
            inputs.append(measure.sample(time, summed, edges))
            latched = measure.sample(time, data[f"v(q{slicer}{unit})"], edges + READ)
            decisions.append(measure.decide(latched, vdd / 2))
    inputs, decisions = np.concatenate(inputs), np.concatenate(decisions)
    try:
        return fit.threshold_from_ramp(inputs, decisions)
    except fit.FitError as error:
        raise DetectorError(f"no detector threshold inside the ramps: {error}") from None


# Detector decisions in a clock lane run

def decisions(data, case, vdd):
    """Decisions after GUARD in each segment, with their clock instants.

    A decision is read from det READ after the detector clock rises.
    """
    missing = [name for name in ("time", "v(xclock.dclk)", "v(det)") if name not in data]
    if missing:
        raise DetectorError(f"{case.name}: the run wrote no {', '.join(missing)}")
    time = data["time"]
    clock = measure.crossings(time, data["v(xclock.dclk)"], vdd / 2, "rise")
    clock = clock[(clock > case.settle) & (clock + READ < time[-1])]
    latched = measure.sample(time, data["v(det)"], clock + READ)
    segment = np.floor((clock - case.settle) / case.dwell).astype(int)
    into = clock - case.settle - segment * case.dwell
    keep = (into >= GUARD) & (segment < case.segments)
    found = dict(instant=clock[keep], segment=segment[keep], passed=measure.decide(latched[keep], vdd / 2))
    missing = sorted(set(range(case.segments)) - set(found["segment"].tolist()))
    if missing:
        raise DetectorError(f"{case.name}: no decision in segment {', '.join(map(str, missing))}")
    return found


def segment_passes(found, segments):
    """Fraction of passing decisions in each segment."""
    return np.array([found["passed"][found["segment"] == index].mean() for index in range(segments)])


def scan_count(fraction):
    """Passes out of the sequencer's 64 samples of one phase."""
    return int(round(SCAN_SAMPLES * float(fraction)))


# Zero of summing copy and detector

def sign_sign(passes, start=0, minimum=-31, maximum=31):
    """The sequencer's detector loop on a table of passes per window of ZERO_SAMPLES.

    Steps up when more than half of a window passes and down otherwise, and
    stops once the direction has turned REVERSALS times or after ZERO_STEPS
    windows. Returns the final code, whether it stopped on the reversals, and
    the codes visited.
    """
    value, moved, last_up, turned, done = start, False, False, 0, False
    path = [value]
    for _ in range(ZERO_STEPS):
        up = passes(value) > ZERO_SAMPLES // 2
        if up and value < maximum:
            value += 1
        elif not up and value > minimum:
            value -= 1
        if moved and up != last_up:
            turned += 1
            done = turned >= REVERSALS
        moved, last_up = True, up
        path.append(value)
        if done:
            break
    return value, done, path


def monotone_table(measured):
    """Passes per window at any code, from measured fractions that fall as the code rises.

    An unmeasured code takes the decision shared by its measured neighbours, and
    a code between a pass and a fail that were both measured is an error.
    """
    codes = sorted(measured)
    fractions = [measured[code] for code in codes]
    if any(later > earlier for earlier, later in zip(fractions, fractions[1:])):
        raise DetectorError("detector passes do not fall as the trim rises: "
                            + ", ".join(f"{code:+d}: {measured[code]:.2f}" for code in codes))

    def passes(code):
        if code in measured:
            return round(ZERO_SAMPLES * measured[code])
        below = [other for other in codes if other < code]
        above = [other for other in codes if other > code]
        low = measured[below[-1]] if below else None
        high = measured[above[0]] if above else None
        if low is not None and low == 0:
            return 0
        if high is not None and high == 1:
            return ZERO_SAMPLES
        if low is not None and high is not None and low == 1 and high == 0:
            raise DetectorError(f"trim code {code:+d} lies between a pass and a fail and was not measured")
        raise DetectorError(f"no measured decision decides trim code {code:+d}")

    return passes


def bracket(measured):
    """The codes between the last measured pass and the first measured fail."""
    codes = sorted(measured)
    passing = [code for code in codes if measured[code] > 0.5]
    failing = [code for code in codes if measured[code] <= 0.5]
    low = max(passing) if passing else -32
    high = min(failing) if failing else 32
    return [code for code in range(max(low + 1, -31), min(high, 32))]


# Margins from the slicer input at an effective sampling instant

def aperture(runs, threshold, span=20e-12, step=0.25e-12):
    """Delay from the detector clock's crossing to its effective sample.

    Each decision is taken as a comparison of the slicer input at its clock
    crossing plus the delay with the static threshold. The delay that agrees
    with the most decisions is chosen, the middle of the widest run of such
    delays. Returns the delay and the count of decisions that disagree.
    """
    delays = np.arange(-span, span + step / 2, step)
    wrong = np.zeros(delays.size, dtype=int)
    for time, summed, found in runs:
        for index, delay in enumerate(delays):
            values = np.interp(found["instant"] + delay, time, summed)
            wrong[index] += int(np.count_nonzero((values > threshold).astype(int) != found["passed"]))
    best = wrong.min()
    good = np.flatnonzero(wrong == best)
    runs_of = np.split(good, np.flatnonzero(np.diff(good) > 1) + 1)
    widest = max(runs_of, key=len)
    return float(delays[widest[len(widest) // 2]]), int(best)


def effective(time, summed, found, delay):
    return np.interp(found["instant"] + delay, time, summed)


def signed_margin(values, passed, threshold):
    """Sampled value less the threshold, set to zero where the decision says otherwise.

    The effective sample is a single instant, while the slicer integrates over
    a few picoseconds, so near the threshold the two can disagree. A pass then
    counts as zero margin above, and a fail as zero margin below.
    """
    values = np.asarray(values, dtype=float)
    passed = np.asarray(passed)
    if values.shape != passed.shape or not np.all((passed == 0) | (passed == 1)):
        raise DetectorError("margins need one decision of 0 or 1 for each value")
    margin = values - threshold
    return np.where(passed == 1, np.maximum(margin, 0.0), np.minimum(margin, 0.0))


# Mismatch draws on the summing copy, its input short and the detector slicer

def replace_cell(text, cell, body):
    """Netlist text with one .subckt block exchanged for another of the same name."""
    lines = text.splitlines(keepends=True)
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell.lower()]]
    if len(starts) != 1:
        raise DetectorError(f".subckt {cell} appears {len(starts)} times")
    for stop in range(starts[0] + 1, len(lines)):
        if lines[stop].lower().startswith(".ends"):
            return "".join(lines[:starts[0]]) + body + "".join(lines[stop + 1:])
    raise DetectorError(f".subckt {cell} has no .ends")


def drawn(netlist, clocklane, seed, folder):
    """Copies of the cells and the clock lane with this seed's threshold draws.

    Every slicer in a deck takes the detector's draw, which only moves the
    load slicers' offsets, and the bit-lane's summing amplifier is not used.
    """
    rng = np.random.default_rng(seed)
    cells = netlist.read_text()
    lanes = clocklane.read_text()
    draws = []
    for cell in ("sum_amp", "slicer"):
        body, found = mismatch.mismatched_cell(cells, cell, cell, rng)
        cells = replace_cell(cells, cell, body)
        draws += found
    body, found = mismatch.mismatched_cell(lanes, "summing_short", "summing_short", rng)
    lanes = replace_cell(lanes, "summing_short", body)
    draws += found
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    (folder / "clocklane.sp").write_text(lanes)
    return folder / "cells.spice", folder / "clocklane.sp", draws


# One corner, one draw

@dataclass
class Bench:
    corner: str
    header: Path
    netlist: Path
    clocklane: Path
    folder: Path
    vdd: float
    skew: float
    workers: int = 2

    def run(self, case):
        text = deck_text(case, self.header, self.netlist, self.skew, self.clocklane)
        folder = self.folder / case.name
        lane.run_spice(folder, case.name, text)
        data = measure.read_wrdata(folder / f"{case.name}.txt")
        return data, decisions(data, case, self.vdd)

    def run_all(self, cases):
        with ThreadPoolExecutor(self.workers) as pool:
            return list(pool.map(self.run, cases))


def zero(bench):
    """Detector zero with the inputs shorted, the own clock muted and the far clock running."""
    coarse = list(range(-28, 29, 7))
    measured = {}
    for name, codes in (("zero_coarse", coarse), ("zero_fine", None)):
        if codes is None:
            codes = bracket(measured)
            if not codes:
                break
        case = Case(name, far="clock", muted=True, shorted=True, codes=codes)
        data, found = bench.run(case)
        for code, fraction in zip(codes, segment_passes(found, case.segments)):
            measured[code] = float(fraction)
        summed = data["v(xclock.clkinp)"] - data["v(xclock.clkinn)"]
        inside = data["time"] > case.settle
        offset = float(np.mean(summed[inside]))
        leak = float(np.ptp(summed[inside]))
        say(f"{name}: " + ", ".join(f"{code:+d} {fraction:.0%}" for code, fraction in sorted(measured.items())))
    code, done, path = sign_sign(monotone_table(measured))
    threshold = code + THRESHOLD_STEPS
    say(f"sign-sign from 0: {' '.join(f'{value:+d}' for value in path)}; zero {code:+d}"
        + ("" if done else " (stopped by the time-out)"))
    return dict(code=code, done=done, threshold=min(threshold, 31), flagged=(not done) or threshold > 31,
                offset=offset, leak=leak)


def corner_run(bench, seed_text=""):
    """Zero, threshold, own echo and far clock at one corner; returns the figures."""
    say(f"corner {bench.corner}{seed_text}: zero of summing copy and detector")
    found = zero(bench)
    code = found["threshold"]
    say(f"threshold code {code:+d}; slicer input with the inputs shorted {found['offset'] * 1e3:.2f} mV, "
        f"far clock leak {found['leak'] * 1e3:.2f} mV peak to peak")

    # static threshold and the clock runs, two at a time
    folder = bench.folder / "threshold"
    folder.mkdir(parents=True, exist_ok=True)
    phases = list(range(DETECT_PHASES))
    far_phases = [index * UI / FAR_PHASES for index in range(FAR_PHASES)]
    cases = [Case("echo_matched", far="silent", codes=[code], phases=phases),
             Case("echo_open", far="open", codes=[code], phases=phases, settle=OPEN_SETTLE)]
    for group in ((0, 1), (2, 3)):
        cases.append(Case(f"far_{group[0]}{group[1]}", far="clock", codes=[code],
                          phases=[phase for _ in far_phases for phase in group],
                          far_phases=[offset for offset in far_phases for _ in group]))
    with ThreadPoolExecutor(bench.workers) as pool:
        static = pool.submit(lane.run_spice, folder, "threshold",
                             threshold_deck(code, bench.header, bench.netlist, bench.clocklane))
        results = list(pool.map(bench.run, cases))
        static.result()
    threshold, disagree = read_threshold(measure.read_wrdata(folder / "threshold.txt"), bench.vdd)
    say(f"static threshold at code {code:+d}: {threshold * 1e3:.2f} mV at the slicer input "
        f"({disagree} ramp decisions off it)")

    # effective sampling instant from every clock-run decision
    runs = [(data["time"], data["v(xclock.clkinp)"] - data["v(xclock.clkinn)"], decided)
            for data, decided in results]
    delay, wrong = aperture(runs, threshold)
    say(f"effective sample {delay * 1e12:+.2f} ps from the detector clock's crossing; "
        f"{wrong} decisions disagree with it")

    # own echo alone
    figures = dict(zero_code=found["code"], threshold_code=code, zero_flag=int(found["flagged"]),
                   shorted_input_mv=found["offset"] * 1e3, short_leak_mv=found["leak"] * 1e3,
                   threshold_mv=threshold * 1e3, aperture_ps=delay * 1e12, inconsistent=wrong)
    false = {}
    echo_margin = np.inf
    for (data, decided), case, run in zip(results[:2], cases[:2], runs[:2]):
        counts = [scan_count(fraction) for fraction in segment_passes(decided, case.segments)]
        values = effective(*run, delay)
        margin = -signed_margin(values, decided["passed"], threshold)
        false[case.name] = sum(count >= SCAN_PASS for count in counts)
        echo_margin = min(echo_margin, float(margin.min()))
        peaks = [values[decided["segment"] == index].max() for index in range(case.segments)]
        say(f"{case.name}: passes of 64 at phases 0 to 3: {' '.join(map(str, counts))}; "
            f"sampled {' '.join(f'{peak * 1e3:.1f}' for peak in peaks)} mV")

    # far clock at sixteen phases, four detector phases each
    best = np.full((FAR_PHASES, DETECT_PHASES), -1)
    level = np.full((FAR_PHASES, DETECT_PHASES), np.nan)
    margin = np.full((FAR_PHASES, DETECT_PHASES), np.nan)
    for (data, decided), case, run in zip(results[2:], cases[2:], runs[2:]):
        fractions = segment_passes(decided, case.segments)
        values = effective(*run, delay)
        signed = signed_margin(values, decided["passed"], threshold)
        for index in range(case.segments):
            far, phase = index // 2, case.phases[index]
            inside = decided["segment"] == index
            best[far, phase] = scan_count(fractions[index])
            level[far, phase] = values[inside].min()
            margin[far, phase] = signed[inside].min()
    detected = (best >= SCAN_PASS).any(axis=1)
    for far in range(FAR_PHASES):
        say(f"far phase {far:2d}/16: passes {' '.join(f'{count:2d}' for count in best[far])}; "
            f"sampled {' '.join(f'{value * 1e3:6.1f}' for value in level[far])} mV"
            + ("" if detected[far] else "  missed"))
    far_margin = float(np.min(np.max(margin, axis=1)))

    figures.update(false_detects=false["echo_matched"] + false["echo_open"],
                   false_detects_matched=false["echo_matched"], false_detects_open=false["echo_open"],
                   missed_phases=int(np.count_nonzero(~detected)),
                   far_margin_mv=far_margin * 1e3, echo_margin_mv=float(echo_margin) * 1e3)
    return figures


def report(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}", flush=True)


# Seeds of the mismatch run, and the figures that take their worst value
SEEDS = (1, 2, 3, 4, 5, 6, 7, 8)
WORST_HIGH = ("false_detects", "false_detects_matched", "false_detects_open", "missed_phases", "zero_flag",
              "short_leak_mv", "inconsistent")
WORST_LOW = ("far_margin_mv", "echo_margin_mv")


def seeds_wanted():
    """Seeds named by DETECTOR_SEEDS: empty for the nominal run, 'all', or a comma list."""
    text = os.environ.get("DETECTOR_SEEDS", "").strip()
    if not text:
        return ()
    if text == "all":
        return SEEDS
    try:
        seeds = tuple(int(item) for item in text.split(","))
    except ValueError:
        raise DetectorError(f"DETECTOR_SEEDS must be 'all' or a comma list of seeds, not {text!r}") from None
    unknown = [seed for seed in seeds if seed not in SEEDS]
    if unknown:
        raise DetectorError(f"seed {unknown[0]} is not in the fixed list {SEEDS}")
    return seeds


def worst(results):
    """Worst of each figure over the seeds, with the zero codes' range and the seed count."""
    figures = {name: max(result[name] for result in results) for name in WORST_HIGH}
    figures.update({name: min(result[name] for result in results) for name in WORST_LOW})
    figures["zero_code_min"] = min(result["zero_code"] for result in results)
    figures["zero_code_max"] = max(result["zero_code"] for result in results)
    figures["seeds"] = len(results)
    return figures


def main():
    corner, header, netlist, folder = lane.environment()
    vdd = float(os.environ.get("SIGNOFF_VDD", "0.7"))
    lane.model_bench.require_tools("ngspice")
    seeds = seeds_wanted()
    skew = lane.clock_skew()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # nominal circuit, or every seed's draw in its own folder
    if not seeds:
        bench = Bench(corner, header, netlist, SPICE / "clocklane.sp", folder / "detector", vdd, skew)
        figures = corner_run(bench)
    else:
        results = []
        for seed in seeds:
            work = folder / f"seed{seed}"
            cells, clocklane, draws = drawn(netlist, SPICE / "clocklane.sp", seed, work)
            say(f"seed {seed}: {len(draws)} devices drawn")
            result = corner_run(Bench(corner, header, cells, clocklane, work, vdd, skew), f", seed {seed}")
            say(f"seed {seed}: " + ", ".join(f"{name} {result[name]:.4g}" for name in WORST_HIGH + WORST_LOW
                                              + ("zero_code",)))
            results.append(result)
        figures = worst(results)

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_seconds"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    for name, value in figures.items():
        report(name, value)


def run():
    try:
        main()
    except (DetectorError, lane.LaneError, measure.MeasureError, mismatch.MismatchError, OSError) as error:
        print(f"detector: error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)


if __name__ == "__main__":
    run()
