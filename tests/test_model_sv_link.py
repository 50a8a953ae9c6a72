# Real-number model: two ends through the link, with a loopback logic in place of the sequencer

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from aucbidi import prbs

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "tests/cases/model/synthetic_params.txt"

# Every lane sends PRBS7 and records what it receives; no calibration
LOOPBACK_LOGIC = """
module aucbidi_logic (
  input  logic             clk_word, clk_ser, clk_rx, rst_n, role_strap, reg_write,
  input  logic [7:0]       reg_address,
  input  logic [31:0]      reg_write_data,
  output logic [31:0]      reg_read_data,
  input  logic [7:0][15:0] tx_data,
  output logic [7:0][15:0] rx_data,
  output logic [7:0][7:0]  tx_d,
  input  logic [7:0][7:0]  rx_d,
  output logic [7:0]       lane_en, lane_mute, lane_rmute,
  output logic [2:0]       cm_code,
  output logic [7:0][4:0]  code, tap_code,
  output logic [7:0][5:0]  trim_a, trim_b,
  output logic             clock_en, clock_mute, clock_rmute,
  output logic [4:0]       clock_code,
  output logic             clock_short,
  input  logic             det,
  output logic [1:0]       det_phase,
  output logic [5:0]       trim_d,
  output logic             ready, flag
);
  logic [6:0] state = 7'h7F;
  int sent = 0;
  int received = 0;
  int det_ones = 0;
  int det_count = 0;
  logic [7:0] sent_bits [4096];
  logic [7:0][7:0] received_words [1024];
  logic mute_a = 1'b0;
  logic mute_b = 1'b0;
  logic muted;

  initial begin
    mute_a = $test$plusargs("mute_a");
    mute_b = $test$plusargs("mute_b");
  end

  // end B has role_strap high
  always_comb muted = role_strap ? mute_b : mute_a;

  assign reg_read_data = '0;
  assign rx_data = '0;
  assign lane_en = '1;
  assign lane_mute = {8{muted}};
  assign lane_rmute = {8{muted}};
  assign cm_code = 3'd4;
  assign code = {8{5'd16}};
  assign tap_code = '0;
  assign trim_a = '0;
  assign trim_b = '0;
  assign clock_en = 1'b1;
  assign clock_mute = 1'b0;
  assign clock_rmute = 1'b0;
  assign clock_code = 5'd16;
  assign clock_short = 1'b0;
  assign det_phase = 2'(det_count);
  assign trim_d = 6'b101100;
  assign ready = 1'b0;
  assign flag = 1'b0;

  always @(posedge clk_ser) begin
    logic [7:0] word;
    for (int i = 7; i >= 0; i--) begin
      state = {state[5:0], state[6] ^ state[5]};
      word[i] = state[0];
    end
    tx_d <= {8{word}};
    if (sent < 4096) sent_bits[sent] = word;
    sent++;
    det_ones += det;
    det_count++;
  end

  always @(posedge clk_rx) begin
    if (received < 1024) received_words[received] = rx_d;
    received++;
  end
endmodule

module tb_link;
  logic rst_n_a = 1, rst_n_b = 1, reg_write_a = 0, reg_write_b = 0;
  logic [7:0] reg_address_a = 1, reg_address_b = 1;
  logic [31:0] reg_write_data_a = 0, reg_write_data_b = 0, reg_read_data_a, reg_read_data_b;
  logic clk_word_a, clk_word_b, ready_a, ready_b, flag_a, flag_b;
  link link (.*);
  initial begin
    int file;
    string path;
    if (!$value$plusargs("dump=%s", path)) $fatal(1, "tb_link: +dump=PATH is required");
    #(600e3);
    file = $fopen(path, "w");
    for (int w = 0; w < 1024; w++) $fdisplay(file, "sent_a %0d %h", w, link.end_a.logic_core.sent_bits[w]);
    for (int w = 0; w < 1024; w++) $fdisplay(file, "sent_b %0d %h", w, link.end_b.logic_core.sent_bits[w]);
    for (int w = 0; w < 1024; w++) $fdisplay(file, "received_a %0d %h", w, link.end_a.logic_core.received_words[w]);
    for (int w = 0; w < 1024; w++) $fdisplay(file, "received_b %0d %h", w, link.end_b.logic_core.received_words[w]);
    $fclose(file);
    $display("det_ones_a = %0d", link.end_a.logic_core.det_ones);
    $display("det_count_a = %0d", link.end_a.logic_core.det_count);
    $display("received_a = %0d", link.end_a.logic_core.received);
    $finish;
  end
endmodule
"""


def say(text):
    print(f"test_model_sv_link: {text}", flush=True)


@pytest.fixture(scope="session")
def link_binary(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on PATH, so the model cannot be built")
    folder = tmp_path_factory.mktemp("tb_link")
    source = folder / "loopback.sv"
    source.write_text(LOOPBACK_LOGIC)
    lines = (ROOT / "model/files.f").read_text().splitlines()
    options = [word for line in lines if line.startswith("--") for word in line.split()]
    files = [str(ROOT / line) for line in lines if line.endswith(".sv")]
    command = ["verilator", "--binary", "--timing", "-j", "2", *options, "--Mdir", str(folder),
               "--top-module", "tb_link", "-o", "tb_link", *files, str(source)]
    say("building the link with a loopback logic")
    result = subprocess.run(command, capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    return folder / "tb_link"


def run_link(binary, folder, *arguments, params=PARAMS):
    dump = folder / "dump.txt"
    result = subprocess.run([str(binary), f"+params={params}", f"+dump={dump}", *arguments],
                            capture_output=True, text=True, check=False, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    streams = {}
    for line in dump.read_text().splitlines():
        name, _, value = line.split()
        streams.setdefault(name, []).append(int(value, 16))
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return streams, {name: float(value) for name, value in figures.items()}


def lane_bits(words, lane):
    """Serial bits of one lane, the first bit of each 8-bit word from its bit 7."""
    values = np.array([(word >> (8 * lane)) & 0xFF for word in words], dtype=np.int64)
    return ((values[:, None] >> np.arange(7, -1, -1)[None, :]) & 1).reshape(-1)


def offset_and_errors(sent, received):
    """Bit offset of the received stream against the sent one, and the errors at that offset."""
    window = received[400:1400]
    errors = {offset: int(np.sum(window != sent[400 - offset:1400 - offset])) for offset in range(-300, 301)}
    offset = min(errors, key=errors.get)
    return offset, errors[offset]


def test_sent_stream_is_prbs7_d7_first(link_binary, tmp_path):
    streams, _ = run_link(link_binary, tmp_path)
    bits = lane_bits(streams["sent_a"], 0)[:254]
    assert np.array_equal(bits, prbs.prbs7(254, seed=0x7F))


def test_both_directions_error_free_with_a_fixed_offset(link_binary, tmp_path):
    streams, _ = run_link(link_binary, tmp_path)
    for sender, receiver in (("a", "b"), ("b", "a")):
        sent = lane_bits(streams[f"sent_{sender}"], 0)
        for lane in range(8):
            received = lane_bits(streams[f"received_{receiver}"], lane)
            offset, errors = offset_and_errors(sent, received)
            say(f"{sender} to {receiver} lane {lane}: offset {offset} bits, {errors} errors in 1000")
            assert errors == 0


# Latency delays every bit; a later divider start state closes each word later, so bits arrive earlier
@pytest.mark.parametrize("knob, bits, move", [("latency_b", 5, 5), ("rotation_b", 3, -3), ("latency_b", 16, 16)])
def test_receive_knobs_move_the_word_by_whole_bits(link_binary, tmp_path, knob, bits, move):
    streams, _ = run_link(link_binary, tmp_path)
    moved, _ = run_link(link_binary, tmp_path, f"+{knob}={bits}")
    sent = lane_bits(streams["sent_a"], 0)
    offset, errors = offset_and_errors(sent, lane_bits(streams["received_b"], 0))
    offset_moved, errors_moved = offset_and_errors(sent, lane_bits(moved["received_b"], 0))
    say(f"+{knob}={bits}: offset {offset} then {offset_moved}")
    assert errors == 0 and errors_moved == 0
    assert offset_moved - offset == move


def test_slicer_a_feeds_the_odd_outputs(link_binary, tmp_path):
    for extra in ([], ["+rotation_a=3", "+latency_a=6"], ["+latency_a=1"]):
        streams, _ = run_link(link_binary, tmp_path, "+stuck_a=2", *extra)
        words = np.array([(word >> 16) & 0xFF for word in streams["received_a"][100:1000]])
        odd = np.mean([(words >> position) & 1 for position in (7, 5, 3, 1)])
        even = np.mean([(words >> position) & 1 for position in (6, 4, 2, 0)])
        say(f"stuck slicer a {' '.join(extra) or 'no knobs'}: ones on odd outputs {odd:.3f}, even {even:.3f}")
        assert odd == 1.0
        assert 0.3 < even < 0.7


def test_phase_of_end_b_keeps_both_directions_clean(link_binary, tmp_path):
    for phase in (0, 7, 15):
        streams, _ = run_link(link_binary, tmp_path, f"+phase={phase}")
        for sender, receiver in (("a", "b"), ("b", "a")):
            offset, errors = offset_and_errors(lane_bits(streams[f"sent_{sender}"], 0),
                                               lane_bits(streams[f"received_{receiver}"], 3))
            say(f"phase {phase}, {sender} to {receiver}: offset {offset}, {errors} errors")
            assert errors == 0


def test_detector_sees_the_far_clock_and_not_a_missing_one(link_binary, tmp_path):
    _, present = run_link(link_binary, tmp_path)
    _, absent = run_link(link_binary, tmp_path, "+absent_b=1")
    share_present = present["det_ones_a"] / present["det_count_a"]
    share_absent = absent["det_ones_a"] / absent["det_count_a"]
    say(f"detector ones: {share_present:.3f} with the far clock, {share_absent:.3f} without")
    assert share_present > 0.2
    assert share_absent == 0.0
    assert absent["received_a"] == 0, "the receive clock ran with no far clock"


# A muted end's level crosses the line, with its sign
@pytest.mark.parametrize("muted, receiver", [("b", "a"), ("a", "b")])
def test_muted_far_end_leaves_its_level_at_this_end(link_binary, tmp_path, muted, receiver):
    shares = {}
    for symbol in (0.5, -0.5):
        params = tmp_path / f"mute_{symbol:+g}.txt"
        params.write_text(PARAMS.read_text().replace("mute_symbol 1 0\n", f"mute_symbol 1 {symbol:g}\n"))
        assert params.read_text() != PARAMS.read_text()
        streams, _ = run_link(link_binary, tmp_path, f"+mute_{muted}", params=params)
        bits = lane_bits(streams[f"received_{receiver}"][100:1000], 2)
        shares[symbol] = float(np.mean(bits))
        say(f"end {muted} muted at symbol {symbol:+g}: end {receiver} decides one on {shares[symbol]:.3f} of its bits")
    assert shares[0.5] == 1.0
    assert shares[-0.5] == 0.0

