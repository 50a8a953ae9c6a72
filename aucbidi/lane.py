# Transistor lane bench

import os
import resource
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from aucbidi import channel, farend, measure, prbs

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
UI = 62.5e-12
CLOCK_PERIOD = 2 * UI
WORD_PERIOD = 8 * UI
NEAR_SEED = 0x7F
FAR_SEED = 0x1D
LEVELS = ("ser", "drv", "rep", "sum", "rx", "ctx", "crep", "csum", "cbuf")

# Transmit clocks: name, period and first rising edge. ck8 rises a quarter
# period after ck4, and words change at 62.5 ps into each 500 ps, so that every
# rank of the mux tree sees its inputs settled.
CLOCKS = (("ck2", 4 * CLOCK_PERIOD, 187.5e-12), ("ck4", 2 * CLOCK_PERIOD, 250e-12),
          ("ck8", CLOCK_PERIOD, 31.25e-12), ("ck8q", CLOCK_PERIOD, 62.5e-12),
          ("ck8d", CLOCK_PERIOD, 62.5e-12))
WORD_LAUNCH = 62.5e-12

# Icarus source of the data pins: the transmit gearbox on the bench's words
GEARBOX_SOURCE = ROOT / "benches" / "lane" / "gearbox_source.sv"

# The operating point of the whole end fails at the cold corners, so every
# lane deck powers up from zero with the supplies ramped over this time.
RAMP = 100e-12

# Near stream rotation of the duplex run: whole words, so every transmit clock and
# the divider keep their phase, and the far end starts this many UI sooner
DUPLEX_ADVANCE = 112

# Time step limit of the lane decks. A 2.5 ps limit moved the eye height at tt by
# 1.3 mV against 2 ps (failure note "Lane deck time step").
MAX_STEP = 2e-12

# Clock detect threshold: sign bit set and nine steps of about 3.3 mV, near 30 mV
DETECT_TRIM = 0b101001

# Clock lane transmit groups count an eighth, shared by eight bit-lanes
WEIGHTS = {"ctx": 1 / 8, "crep": 1 / 8}


class LaneError(RuntimeError):
    pass


@dataclass
class Setup:
    corner: str
    # the driver's constant-gm bias starts through its leak and settles about 2 ns after the supplies at ss_cold
    settle: float = 3.0e-9
    silent_bits: int = 127
    duplex_bits: int = 290
    edge: float = 20e-12
    data_edge: float = 12e-12
    far_high: float = 0.46
    far_low: float = 0.24
    replica_code: int = 16
    tap_code: int = 0
    cm_code: int = 4
    trim_a: int = 0
    trim_b: int = 0
    detect_trim: int = DETECT_TRIM
    buffer_delay: float = 0.0
    far_delay: float = None
    far_phase: float = 0.0
    word_launch: float = WORD_LAUNCH
    skew: float = 0.0
    far_rotation: int = 0
    far_silent: bool = False
    near_rotation: int = 0

    @property
    def far_buffer(self):
        """The far end's clock buffer delay: its launch copy's and its sampling delay."""
        return self.buffer_delay if self.far_delay is None else self.far_delay

    @property
    def far_start(self):
        return self.settle + self.silent_bits * UI

    @property
    def stop(self):
        return self.far_start + self.duplex_bits * UI

    @property
    def silent_span(self):
        return self.settle, self.far_start

    @property
    def duplex_span(self):
        """Sampling instants whose far bit has surely arrived, and whose decision is latched."""
        return self.far_start + 8 * UI, self.stop - CLOCK_PERIOD


def line_s21(freqs):
    return channel.network(freqs).s[:, 1, 0]


def clock_skew(s21=line_s21, edge=20e-12):
    """Clock-to-data skew of a line: pulse peak against the 8 GHz phase delay.

    The forwarded clock reaches the far end with the line's phase delay at
    8 GHz, while the data eye's centre follows the peak of the pulse response,
    which the line's dispersion makes later. Each end launches its clock late
    by this skew, so both receivers sample at the eye centre.
    """
    step = 0.5e-12
    count = 2 ** 15
    time = np.arange(count) * step
    pulse = np.clip(np.minimum((time + edge / 2) / edge, (UI + edge / 2 - time) / edge), 0, 1)
    freqs = np.fft.rfftfreq(count, step)
    freqs[0] = 1e3
    response = np.fft.irfft(np.fft.rfft(pulse) * s21(freqs), count)
    top = np.flatnonzero(response >= 0.98 * response.max())
    peak = 0.5 * (time[top[0]] + time[top[-1]])

    # the phase delay is known modulo one clock period; take the branch nearest the data
    period = 1 / 8e9
    nyquist = s21(np.array([8e9]))[0]
    phase_delay = -np.angle(nyquist) / (2 * np.pi * 8e9)
    phase_delay += np.round((peak - UI / 2 - phase_delay) / period) * period
    return peak - UI / 2 - phase_delay


def say(text):
    print(f"lane: {text}", flush=True)


def environment(error=None):
    """Corner, header, netlist and run folder from signoff; error is the bench's exception class."""
    error = error or LaneError
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise error(f"not set: {', '.join(missing)} (run through signoff)")
    corner = os.environ["SIGNOFF_CORNER"]
    if corner not in CORNERS:
        raise error(f"unknown corner {corner!r}; known: {', '.join(CORNERS)}")
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise error(f"missing file {path}")
    return corner, header, netlist, Path(os.environ["SIGNOFF_DIR"])


def bits_of(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


# Run one ngspice deck in its own folder

def spiceinit_text():
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
    if not osdi.is_file():
        raise LaneError(f"missing {osdi}")
    return f"set num_threads=1\nset ng_nomodcheck\nosdi {osdi}\n"


def spiceinit(folder):
    (folder / ".spiceinit").write_text(spiceinit_text())


# Lines of an ngspice log that mean the run went wrong
SPICE_FAULTS = (r"(?im)^\s*error\b", r"(?i)timestep too small", r"(?i)could not find", r"(?i)unknown subckt")


class SpiceRun:
    """One ngspice run in its own folder, started at once and finished later."""

    def __init__(self, folder, name, text, marker=True):
        folder.mkdir(parents=True, exist_ok=True)
        spiceinit(folder)
        self.name, self.marker = name, marker
        self.deck = folder / f"{name}.sp"
        self.deck.write_text(text)
        self.log = folder / f"{name}.log"
        self.ended = None
        with open(self.log, "w") as handle:
            self.process = subprocess.Popen(["ngspice", "-b", self.deck.name], cwd=folder, stdout=handle,
                                            stderr=subprocess.STDOUT)

    def running(self):
        if self.ended is None:
            pid, status, usage = os.wait4(self.process.pid, os.WNOHANG)
            if pid:
                self.ended = status, usage
        return self.ended is None

    def stop(self):
        if self.running():
            self.process.kill()
            self.ended = os.wait4(self.process.pid, 0)[1:]

    def finish(self):
        """Wait for the end of the run and check its log; returns the log text."""
        if self.ended is None:
            _, status, usage = os.wait4(self.process.pid, 0)
            self.ended = status, usage
        status, usage = self.ended
        self.cpu = usage.ru_utime + usage.ru_stime
        returncode = os.waitstatus_to_exitcode(status)
        output = self.log.read_text(errors="replace")
        if returncode != 0:
            raise LaneError(f"ngspice exit {returncode} on {self.deck}; see {self.log}")
        for pattern in (*SPICE_FAULTS, r"(?i)simulation interrupted"):
            if re.search(pattern, output):
                raise LaneError(f"ngspice reported a fault in {self.deck}; see {self.log}")
        if self.marker and f"{self.name}_done" not in output:
            raise LaneError(f"ngspice did not finish {self.deck}; see {self.log}")
        return output


def run_spice(folder, name, text, marker=True, cpu=None):
    """Run a deck in its own folder; cpu, if given, is called with the run's CPU seconds."""
    run = SpiceRun(folder, name, text, marker)
    try:
        output = run.finish()
    finally:
        if cpu is not None and run.ended is not None:
            usage = run.ended[1]
            cpu(usage.ru_utime + usage.ru_stime)
    return output


def figures_of(output):
    found = {}
    for line in output.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found[match[1]] = float(match[2])
    return found


# Bench sources

def clock_source(name, node, period, rise, invert):
    """A rail-to-rail sine through a kit inverter, whose own edge reaches the IP.

    The sine falls through mid-supply at the wanted rising edge of the
    inverter's output. A sine adds no breakpoints, which keeps the lane's time
    step long between the data edges.
    """
    frequency = 1 / period
    phase = (180 - 360 * frequency * rise + (180 if invert else 0)) % 360
    return (f"v{name} {name}_src 0 sin({{vdd/2}} {{vdd/2}} {frequency:.6e} 0 0 {phase:.4f})\n"
            f"xinv_{name} 0 vbench {name}_src {node} INVx4_ASAP7_75t_L\n")


def data_source(name, node, bits, t_first, period, edge):
    """An inverted PWL of the wanted bits through a kit inverter."""
    points = farend.pwl_points([1 - bit for bit in bits], period, t_first, edge, 1.0, 0.0,
                               t_first + len(bits) * period)
    values = " ".join(f"{time:.6e} {{{level:g}*vdd}}" for time, level in points)
    return (f"v{name} {name}_src 0 pwl({values})\n"
            f"xinv_{name} 0 vbench {name}_src {node} INVx2_ASAP7_75t_L\n")


def tx_words(bits):
    """tx_data words of one bit-lane for a bit stream: 16 bits a word, the first in bit 15."""
    bits = np.asarray(bits, dtype=int)
    if bits.size == 0 or bits.size % 16 or not np.isin(bits, (0, 1)).all():
        raise LaneError(f"a stream of {bits.size} bits does not fill 16-bit words of ones and zeros")
    return bits.reshape(-1, 16) @ (1 << np.arange(15, -1, -1))


def gearbox_bytes(bits, folder):
    """The bytes that the logic's tx_gearbox drives on tx_d for a bit stream.

    The stream enters as tx_data words (tx_words) and the transmit gearbox
    itself, on Icarus, gives tx_d at each clk_ser edge from the first edge
    after the first word. Row j holds byte j, column k the level of pin dk.
    """
    model_bench.require_tools("iverilog", "vvp")
    words = tx_words(bits)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "words.hex").write_text("".join(f"{word:04x}\n" for word in words))
    executable = folder / "gearbox_source.vvp"
    sources = [ROOT / "rtl" / "reset_sync.sv", ROOT / "rtl" / "tx_gearbox.sv", GEARBOX_SOURCE]
    build = subprocess.run(["iverilog", "-g2012", "-o", str(executable), "-s", "gearbox_source",
                            *map(str, sources)], cwd=folder, capture_output=True, text=True)
    if build.returncode != 0 or not executable.is_file():
        raise LaneError(f"iverilog could not build the gearbox source: {build.stdout}{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(executable), "+words=words.hex", f"+count={words.size}"],
                         cwd=folder, capture_output=True, text=True)
    (folder / "gearbox_source.log").write_text(run.stdout + run.stderr)
    lines = run.stdout.split()
    if run.returncode != 0 or "done" not in lines:
        raise LaneError(f"the gearbox source did not finish; see {folder / 'gearbox_source.log'}")
    rows = lines[:lines.index("done")]
    if len(rows) != 2 * words.size or not all(re.fullmatch("[01]{8}", row) for row in rows):
        raise LaneError(f"the gearbox source printed {len(rows)} bytes, not {2 * words.size} of eight "
                        f"binary digits; see {folder / 'gearbox_source.log'}")
    # the printed byte holds tx_d[7] on the left
    return np.array([[int(row[7 - pin]) for pin in range(8)] for row in rows])


def static(name, node, level):
    """A control level that rises with the supply."""
    if level:
        return f"v{name} {node} 0 pwl(0 0 {RAMP:g} {{vdd}})\n"
    return f"v{name} {node} 0 0\n"


def far_end(name, bits, setup, t_first, silent_until):
    """Matched far source per leg behind 50 ohm, with its pad."""
    positive = farend.pwl_points(bits, UI, t_first, setup.edge, setup.far_high, setup.far_low,
                                 setup.stop, t_silent_until=silent_until)
    negative = farend.pwl_points([1 - bit for bit in bits], UI, t_first, setup.edge,
                                 setup.far_high, setup.far_low, setup.stop,
                                 t_silent_until=silent_until)
    return (f"* far end {name}\n"
            f"v{name}p {name}_srcp 0 pwl({farend.pwl_text(positive)})\n"
            f"v{name}n {name}_srcn 0 pwl({farend.pwl_text(negative)})\n"
            f"r{name}p {name}_srcp {name}_padp 50\n"
            f"r{name}n {name}_srcn {name}_padn 50\n"
            f"c{name}p {name}_padp 0 {{150f*cscale}}\n"
            f"c{name}n {name}_padn 0 {{150f*cscale}}\n")


# Lane deck

def near_stream(setup):
    """The near end's PRBS7 as tx_data sends it, in whole 16-bit words to the end of the run."""
    count = (int(np.ceil(setup.stop / WORD_PERIOD)) // 2 + 1) * 16
    return prbs.prbs7(count + setup.near_rotation, seed=NEAR_SEED)[setup.near_rotation:]


def far_streams(setup):
    data = prbs.prbs7(setup.far_rotation + setup.duplex_bits + 8, seed=FAR_SEED)[setup.far_rotation:]
    clock_count = int(np.ceil(setup.stop / UI)) + 8
    clock = farend.clock_bits(clock_count)
    return data, clock


def lane_deck(setup, header, netlist, folder):
    """The lane deck, its near stream and its far data; the transmit gearbox runs in folder."""
    near = near_stream(setup)
    far_data, far_clock = far_streams(setup)

    # far clock edges at far_phase + k UI, data edges in quadrature, late by the buffer delay
    # and early by the line's clock-to-data skew, as this end launches its own
    far_clock_first = setup.far_phase
    far_data_first = setup.far_start + setup.far_phase + setup.far_buffer + UI / 2 - setup.skew
    silent_until = setup.stop if setup.far_silent else setup.far_start

    deck = [f"aucbidi lane, {setup.corner}",
            f".include {header}", f".include {netlist}"]
    for level in ("mux8", "bitlane", "clocklane", "end", "channel"):
        deck.append(f".include {ROOT / 'spice' / (level + '.sp')}")

    # supplies by block group, ramped from zero
    deck.append(static("bench", "vbench", 1).strip())
    for level in LEVELS:
        deck.append(static(level, f"vdd_{level}", 1).strip())

    # transmit clocks and word
    text = ""
    for name, period, rise in CLOCKS:
        if name == "ck8q":
            rise += setup.skew
        text += clock_source(name, name, period, rise, False)
        text += clock_source(name + "b", name + "b", period, rise, True)
    # the data pins as the logic drives them: tx_d from the transmit gearbox
    pins = gearbox_bytes(near, folder / "gearbox")
    for index in range(8):
        text += data_source(f"d{index}", f"d{index}", pins[:, index], setup.word_launch,
                            WORD_PERIOD, setup.data_edge)
    deck.append(text)

    # controls
    controls = static("en", "en", 1) + static("mute", "mute", 0) + static("rmute", "rmute", 0)
    controls += static("short", "short", 0) + static("phase1", "phase1", 0) + static("phase0", "phase0", 0)
    for index, bit in zip((2, 1, 0), bits_of(setup.cm_code, 3)):
        controls += static(f"cm{index}", f"cm{index}", bit)
    for index, bit in zip((4, 3, 2, 1, 0), bits_of(setup.replica_code, 5)):
        controls += static(f"code{index}", f"code{index}", bit)
    for index, bit in zip((4, 3, 2, 1, 0), bits_of(twos_complement(setup.tap_code), 5)):
        controls += static(f"tap{index}", f"tap{index}", bit)
    for prefix, value in (("ta", setup.trim_a), ("tb", setup.trim_b), ("td", setup.detect_trim)):
        for index, bit in zip((5, 4, 3, 2, 1, 0), bits_of(value, 6)):
            controls += static(f"{prefix}{index}", f"{prefix}{index}", bit)
    deck.append(controls)

    # the end under test
    trims_a = " ".join(f"ta{index}" for index in (5, 4, 3, 2, 1, 0))
    trims_b = " ".join(f"tb{index}" for index in (5, 4, 3, 2, 1, 0))
    trims_d = " ".join(f"td{index}" for index in (5, 4, 3, 2, 1, 0))
    supplies = " ".join(f"vdd_{level}" for level in LEVELS)
    deck.append("xend d7 d6 d5 d4 d3 d2 d1 d0 ck2 ck2b ck4 ck4b ck8 ck8b ck8q ck8qb ck8d ck8db\n"
                "+ datap datan clockp clockn rx7 rx6 rx5 rx4 rx3 rx2 rx1 rx0 clk clkb clk4 clk2 det short phase1 phase0\n"
                "+ en mute rmute cm2 cm1 cm0 code4 code3 code2 code1 code0 tap4 tap3 tap2 tap1 tap0\n"
                f"+ {trims_a} {trims_b} {trims_d}\n"
                f"+ {supplies} 0 end_one_lane")

    # channels and far ends
    deck.append("xchdata datap datan fdata_padp fdata_padn 0 stripline_12mm")
    deck.append("xchclock clockp clockn fclock_padp fclock_padn 0 stripline_12mm")
    deck.append(far_end("fdata", far_data, setup, far_data_first, silent_until))
    deck.append(far_end("fclock", far_clock, setup, far_clock_first, None))

    # run and write waveforms
    saved = ["v(xend.xlane.sump)", "v(xend.xlane.sumn)", "v(clk)", "v(clkb)", "v(clk2)",
             "v(xend.xlane.qa)", "v(xend.xlane.qb)", "v(det)",
             "v(datap)", "v(datan)", "v(clockp)", "v(clockn)",
             "v(fdata_padp)", "v(fdata_padn)", "v(fdata_srcp)", "v(fdata_srcn)",
             "v(fclock_padp)", "v(fclock_padn)", "v(fclock_srcp)", "v(fclock_srcn)",
             "v(ck8)"] + [f"v(rx{index})" for index in range(8)] + \
            [f"i(v{level})" for level in LEVELS]
    deck.append(".save " + " ".join(saved))
    deck.append(".options method=gear reltol=1e-3 rshunt=1e9 klu")
    deck.append(f".tran 1p {setup.stop:.6e} 0 {MAX_STEP:g} uic")
    deck.append(".control")
    deck.append("set num_threads=1")
    deck.append("set wr_singlescale")
    deck.append("set wr_vecnames")
    deck.append("run")
    deck.append("wrdata lane.txt " + " ".join(saved))
    deck.append("echo lane_done")
    deck.append(".endc")
    deck.append(".end")
    return "\n".join(deck) + "\n", near, far_data


# Measurements

def differential(data, positive, negative):
    return data[positive] - data[negative]


def window(instants, start, stop):
    return instants[(instants >= start) & (instants < stop)]


def slicer_instants(data, vdd):
    """Rising edges of both slicer clocks, and those of slicer a alone."""
    rising_a = measure.crossings(data["time"], data["v(clk)"], vdd / 2, "rise")
    rising_b = measure.crossings(data["time"], data["v(clkb)"], vdd / 2, "rise")
    return np.sort(np.concatenate([rising_a, rising_b])), rising_a


def near_receiver(setup, data, far_data, vdd):
    """Bits and eye of this end's slicers in full duplex, sampled on the received clock."""
    time = data["time"]
    summed = differential(data, "v(xend.xlane.sump)", "v(xend.xlane.sumn)")
    instants, rising_a = slicer_instants(data, vdd)

    # decisions read from the slicer latches late in each clock period
    late = 0.8 * CLOCK_PERIOD
    duplex = window(instants, *setup.duplex_span)
    latched = []
    for instant in duplex:
        node = "v(xend.xlane.qa)" if np.min(np.abs(rising_a - instant)) < 1e-13 else "v(xend.xlane.qb)"
        latched.append(measure.sample(time, data[node], [instant + late])[0])
    decisions = measure.decide(np.array(latched), vdd / 2)
    # far_data[k] against decisions[k - lag]: the first decisions already see far bit lag
    lag, errors, compared = measure.align(decisions, far_data, max_lag=32)
    expected = far_data[lag:lag + compared]
    values = measure.sample(time, summed, duplex[:compared])
    height = measure.eye_height(values, expected)
    width, offset = measure.eye_width(time, summed, duplex[:compared], expected, UI)
    return dict(errors=errors, compared=compared, lag=lag, height=height, width=width, offset=offset)


def silent_echo(setup, data, vdd):
    """Residual echo at the slicer input while the far end is silent, at the instants and over every phase."""
    time = data["time"]
    summed = differential(data, "v(xend.xlane.sump)", "v(xend.xlane.sumn)")
    silent = window(slicer_instants(data, vdd)[0], *setup.silent_span)
    return dict(echo=measure.residual_echo(time, summed, silent),
                echo_all=measure.residual_echo_all_phases(time, summed, silent, UI))


def deserialised(setup, data, far_data, vdd):
    """This end's received words at the deserialiser outputs, against the far stream.

    Each 2 GHz word holds rx7 (oldest) to rx0 in arrival order, slicer a's bits
    on the odd outputs. Words are read midway between rising edges of clk2.
    """
    time = data["time"]
    edges = measure.crossings(time, data["v(clk2)"], vdd / 2, "rise")
    reads = window(edges, setup.far_start + 16 * UI, setup.stop - WORD_PERIOD) + WORD_PERIOD / 2
    words = [measure.decide(measure.sample(time, data[f"v(rx{index})"], reads), vdd / 2)
             for index in range(7, -1, -1)]
    serial = np.stack(words, axis=1).reshape(-1)
    lag, errors, compared = measure.align(serial, far_data, max_lag=48)
    return dict(errors=errors, compared=compared, lag=lag)


def far_receiver(setup, data, near):
    """The far end's ideal receiver, sampling on this end's forwarded clock."""
    time = data["time"]
    clock = farend.received(data["v(fclock_padp)"], data["v(fclock_padn)"],
                            data["v(fclock_srcp)"], data["v(fclock_srcn)"])
    signal = farend.received(data["v(fdata_padp)"], data["v(fdata_padn)"],
                             data["v(fdata_srcp)"], data["v(fdata_srcn)"])
    edges = measure.crossings(time, clock, 0.0, "both") + setup.far_buffer
    duplex = window(edges, setup.far_start, setup.stop - UI)
    values = measure.sample(time, signal, duplex)
    decisions = measure.decide(values)

    # start the search a little before the earliest bit that could have arrived
    first = max(0, int((duplex[0] - setup.word_launch) / UI) - 40)
    lag, errors, compared = measure.align(decisions, near[first:], max_lag=100)
    return dict(errors=errors, compared=compared, lag=first + lag)


def energy(setup, data, vdd):
    supplies = {level: (vdd, -data[f"i(v{level})"]) for level in LEVELS}
    stop = setup.stop - 2 * UI
    bits = int(round((stop - setup.far_start) / UI))
    joules, power = measure.energy_per_bit(data["time"], supplies, setup.far_start, stop,
                                           bits, weights=WEIGHTS)
    return joules, power


def twos_complement(value):
    """Five-bit code of a signed tap code."""
    value = int(value)
    if not -16 <= value <= 15:
        raise LaneError(f"tap code {value} is outside -16 to 15")
    return value & 0x1F


def sign_magnitude(value):
    """Six-bit trim code of a signed trim, bit 5 set for a raised threshold."""
    value = int(value)
    if not -31 <= value <= 31:
        raise LaneError(f"trim {value} is outside -31 to 31")
    return 32 + value if value > 0 else -value


def own_launch(setup, data, near):
    """Time of the own pad's edge of near bit 0, from a run with the far end silent.

    The pad's zero crossings give the bit boundaries modulo one UI, and the pad
    sampled between them, aligned with the near stream, gives the bit count.
    """
    time = data["time"]
    pad = differential(data, "v(datap)", "v(datan)")
    start, stop = setup.settle / 2, setup.stop - 2 * UI
    edges = window(measure.crossings(time, pad, 0.0, "both"), start, stop)
    if edges.size < 8:
        raise LaneError(f"the own pad crosses zero {edges.size} times in the silent run")
    angles = 2 * np.pi * (edges % UI) / UI
    boundary = (np.angle(np.mean(np.exp(1j * angles))) % (2 * np.pi)) * UI / (2 * np.pi)
    spread = np.abs((edges - boundary + UI / 2) % UI - UI / 2)
    if spread.max() > UI / 4:
        raise LaneError(f"own pad edges spread {spread.max() * 1e12:.1f} ps about their mean phase")

    first = boundary + np.ceil((start - boundary) / UI) * UI
    instants = first + (np.arange(int((stop - first) / UI) - 1) + 0.5) * UI
    decisions = measure.decide(measure.sample(time, pad, instants))
    lag, errors, compared = measure.align(decisions, near, max_lag=24)
    if errors:
        raise LaneError(f"the own pad shows {errors} errors in {compared} bits against the near stream")
    return first - lag * UI


def far_placement(setup, launch, alignment, phase, grid_delay):
    """Far phase and stream rotation that put the model's worst alignment and phase in the lane.

    The model counts the far start from the near bit 0 edge at the pre-driver
    input, grid_delay grid points before the pad's half crossing.
    """
    step = UI / 16
    edge = launch - grid_delay * step
    offset = (setup.far_start + setup.far_buffer + UI / 2 - setup.skew - edge) / step - 128
    far_phase = ((phase - offset) % 16) * step
    start = int(round(offset + far_phase / step)) // 16
    rotation = (start - alignment) % prbs.PERIOD
    return far_phase, start, rotation


def timing_window(setup):
    """The short run with the far end silent that times the own launch.

    Its pad edges from half the settle time on, 46 UI of them, give the
    launch within 0.2 ps of a run with 48 UI after the settle, at every
    locked corner.
    """
    return replace(setup, silent_bits=24, duplex_bits=0, far_silent=True)


def silent_setup(setup):
    """The silent run: settling and the silent span, and two UI for the last phases of the echo."""
    return replace(setup, duplex_bits=2, far_silent=True)


def duplex_setup(setup):
    """The duplex run: the far end starts DUPLEX_ADVANCE UI sooner on a near stream rotated to match.

    The near bits, transmit clocks and far stream then reach every sampling
    instant of the full-duplex span as in one run through the silent span.
    """
    if DUPLEX_ADVANCE % 8 or not 0 <= DUPLEX_ADVANCE <= setup.silent_bits:
        raise LaneError(f"the duplex run cannot start {DUPLEX_ADVANCE} UI sooner")
    return replace(setup, silent_bits=setup.silent_bits - DUPLEX_ADVANCE, near_rotation=DUPLEX_ADVANCE)


def run_lane(corner, header, netlist, folder, far_delay=None):
    """Fit, train, run and judge the lane at a corner; far_delay sets the far end's buffer delay.

    Prints every figure as it is found and returns them by name.
    """
    model_bench.require_tools("verilator", "ngspice")
    setup = Setup(corner, far_delay=far_delay)
    work = folder / "lane"
    models = work / "model"
    figures = {}

    def report(name, value, digits=4):
        figures[name] = value
        print(f"{name} = {value:.{digits}g}", flush=True)

    # time the own launch on transistors while the fit runs
    # the timing run needs no fitted figure: its far end is silent and its codes are the defaults
    setup.skew = clock_skew()
    timing = timing_window(setup)
    text, near_timing, _ = lane_deck(timing, header, netlist, work / "timing")
    say(f"corner {corner}: own launch timing run, and fitting the blocks for the model")
    runs = [SpiceRun(work / "timing", "lane", text)]
    try:
        params = model_bench.measure_and_fit(corner, header, netlist, models)
        values = fit.read_params(params)
        setup.buffer_delay = float(values["buffer_delay"][0])
        report("clock_buffer_delay_ps", setup.buffer_delay * 1e12)
        report("far_buffer_delay_ps", setup.far_buffer * 1e12)
        report("clock_skew_ps", setup.skew * 1e12)

        # build both testbenches side by side, one job each, and train the logic on the model
        # the transistor lane has no mismatch, so neither has this training run
        say("model builds")
        with ThreadPoolExecutor(2) as pool:
            trainer = pool.submit(model_bench.build, "tb_model", models / "tb_model", jobs=1, optimise=False)
            agree = pool.submit(model_bench.build, "tb_agree", models / "tb_agree", jobs=1, optimise=False)
            trainer, agree = trainer.result(), agree.result()
        codes = model_bench.train(params, models, trainer, mismatch=False)
        setup.replica_code = codes["replica_code"]
        setup.tap_code = codes["tap_code"]
        setup.trim_a = sign_magnitude(codes["trim_a"])
        setup.trim_b = sign_magnitude(codes["trim_b"])
        setup.detect_trim = sign_magnitude(codes["detect_trim"])
        for name in ("replica_code", "tap_code", "trim_a", "trim_b", "detect_trim"):
            report(name, codes[name])

        # start the far end at the model's worst alignment and phase
        alignment, phase, worst = model_bench.worst_alignment(params, codes, models, agree)
        runs[0].finish()
        launch = own_launch(timing, measure.read_wrdata(work / "timing" / "lane.txt"), near_timing)
        grid_delay = fit.half_crossing(values["pad_step"])
        setup.far_phase, start, setup.far_rotation = far_placement(setup, launch, alignment, phase, grid_delay)
        say(f"own launch at {launch * 1e12:.2f} ps; model's worst alignment {alignment} at phase {phase}/16 "
            f"({worst * 1e3:.1f} mV); far phase {setup.far_phase * 1e12:.2f} ps, far stream rotated by "
            f"{setup.far_rotation}")
        report("model_worst_eye_mv", worst * 1e3)

        # run the silent span and the full-duplex span side by side
        silent = silent_setup(setup)
        duplex = duplex_setup(setup)
        text, _, _ = lane_deck(silent, header, netlist, work / "silent")
        runs.append(SpiceRun(work / "silent", "lane", text))
        text, near, far_data = lane_deck(duplex, header, netlist, work / "duplex")
        runs.append(SpiceRun(work / "duplex", "lane", text))
        say(f"silent run: {setup.settle * 1e9:.1f} ns settle, {setup.silent_bits} UI with the far end silent; "
            f"duplex run: {setup.settle * 1e9:.1f} ns settle, {duplex.silent_bits} UI silent, "
            f"{setup.duplex_bits} UI full duplex")
        for run in runs[1:]:
            run.finish()
    finally:
        # end a run still going when anything else failed
        for run in runs:
            run.stop()
    say("ngspice CPU seconds: " + ", ".join(f"{name} run {run.cpu:.0f}"
                                          for name, run in zip(("timing", "silent", "duplex"), runs)))
    cpu = sum(run.cpu for run in runs[1:])
    simulated = (silent.stop + duplex.stop) / UI
    silent_data = measure.read_wrdata(work / "silent" / "lane.txt")
    data = measure.read_wrdata(work / "duplex" / "lane.txt")

    # judge both directions
    vdd = float(os.environ.get("SIGNOFF_VDD", "0.7"))
    near_end = near_receiver(duplex, data, far_data, vdd)
    near_end.update(silent_echo(silent, silent_data, vdd))
    words = deserialised(duplex, data, far_data, vdd)
    far = far_receiver(duplex, data, near)
    joules, power = energy(duplex, data, vdd)
    say(f"slicer decisions: {near_end['errors']} errors in {near_end['compared']} bits, lag {near_end['lag']}")
    say(f"deserialiser words: {words['errors']} errors in {words['compared']} bits, lag {words['lag']}")
    say(f"far receiver: {far['errors']} errors in {far['compared']} bits, lag {far['lag']}")
    for level, watts in power.items():
        say(f"power {level}: {watts * 1e3:.3f} mW")

    # the model on the same streams, start and codes
    model = model_bench.agreement(params, codes, start, phase, setup.far_rotation, setup.duplex_bits - 10,
                                  models, agree)
    say(f"model: eye {model['eye_height_mv']:.1f} mV, {int(model['bit_errors'])} errors in "
        f"{int(model['bits'])} bits, echo at the instants {model['silent_echo_mv']:.1f} mV")
    error = abs(model["eye_height_mv"] - near_end["height"] * 1e3) / (near_end["height"] * 1e3) * 100

    report("slicer_bit_errors", near_end["errors"])
    report("bit_errors", words["errors"] + far["errors"])
    report("bits_each_way", min(words["compared"], far["compared"]))
    report("eye_height_mv", near_end["height"] * 1e3)
    report("eye_width_ui", near_end["width"])
    report("sampling_offset_ui", near_end["offset"])
    # the far clock's phase against this end's data is free in a real link, so the
    # echo row takes the worst phase and the actual instants are printed beside it
    report("residual_echo_mv", near_end["echo_all"] * 1e3)
    report("residual_echo_instants_mv", near_end["echo"] * 1e3)
    report("energy_pj", joules * 1e12)
    report("model_eye_height_mv", model["eye_height_mv"])
    report("model_eye_error_pct", error)
    report("cpu_seconds_per_bit", cpu / simulated)
    return figures


def main():
    corner, header, netlist, folder = environment()
    run_lane(corner, header, netlist, folder)
    print(f"cpu_minutes = {measure.cpu_seconds() / 60:.4g}", flush=True)


def run():
    try:
        main()
    except (LaneError, model_bench.ModelError, fit.FitError, measure.MeasureError, KeyError, OSError) as error:
        print(f"lane: error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)


# The fit and the model bench import this module, so they come last
from aucbidi import fit, model_bench  # noqa: E402

if __name__ == "__main__":
    # run the package's copy, whose errors the fit and the model bench raise
    from aucbidi import lane
    lane.run()
