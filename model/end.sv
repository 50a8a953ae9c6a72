// One end: logic, eight bit-lanes and the clock lane

`timescale 1ps/1fs

module aucbidi_end
  import aucbidi_model_pkg::*;
(
  input  logic             loaded,
  input  int               end_index,
  input  logic             role_strap,
  input  logic             clk_word,
  input  logic             clk_ser,
  input  logic             rst_n,
  input  logic             reg_write,
  input  logic [7:0]       reg_address,
  input  logic [31:0]      reg_write_data,
  output logic [31:0]      reg_read_data,
  input  logic [8:0][47:0] far_launch,
  output logic [8:0][47:0] launch,
  input  int               seed,
  input  int               own_offset,
  input  int               far_offset,
  input  int               rotation,
  input  int               latency,
  input  int               stuck_lane,
  input  logic             force_prbs,
  input  logic             absent,
  input  real              det_offset,
  output logic             ready,
  output logic             flag
);

  logic [7:0][15:0] rx_data;
  logic [7:0][7:0] tx_d, rx_d;
  logic [7:0] lane_en, lane_mute, lane_rmute;
  logic [2:0] cm_code;
  logic [7:0][4:0] code, tap_code;
  logic [7:0][5:0] trim_a, trim_b;
  logic clock_en, clock_mute, clock_rmute, clock_short, det;
  logic [4:0] clock_code;
  logic [1:0] det_phase;
  logic [5:0] trim_d;
  logic clk_rx;
  int sample_offset, sampled, newest;

  // Lane numbers come from a variable, so that every lane shares one compiled body
  int lane_number [8];
  initial foreach (lane_number[l]) lane_number[l] = l;

  // Draw slicer offsets unless the run copies a mismatch-free transistor lane
  logic mismatch;
  initial mismatch = !$test$plusargs("no_mismatch");

  aucbidi_logic logic_core (
    .clk_word, .clk_ser, .clk_rx, .rst_n, .role_strap, .reg_write, .reg_address, .reg_write_data,
    .reg_read_data, .tx_data('0), .rx_data, .tx_d, .rx_d, .lane_en, .lane_mute, .lane_rmute, .cm_code,
    .code, .tap_code, .trim_a, .trim_b, .clock_en, .clock_mute, .clock_rmute, .clock_code, .clock_short,
    .det, .det_phase, .trim_d, .ready, .flag
  );

  for (genvar l = 0; l < 8; l++) begin : lanes
    lane lane (
      .loaded, .end_index, .lane_index(lane_number[l]), .bench_source(1'b0), .clk_ser, .tx_d(tx_d[l]),
      .en(lane_en[l]), .mute(lane_mute[l]), .rmute(lane_rmute[l]), .force_prbs, .absent,
      .code(code[l]), .tap_code(tap_code[l]), .trim_a(trim_a[l]), .trim_b(trim_b[l]), .seed,
      .mismatch, .stuck_offset(stuck_lane == lane_number[l] ? STUCK_OFFSET : 0.0), .far_launch(far_launch[l]),
      .own_offset, .far_offset, .sample_offset, .rotation, .latency, .sampled, .newest, .clk_rx,
      .launch(launch[l]), .rx_d(rx_d[l])
    );
  end

  clock_lane clock (
    .loaded, .end_index, .clk_ser, .en(clock_en), .mute(clock_mute), .rmute(clock_rmute), .absent,
    .code(clock_code), .short_inputs(clock_short), .det_phase, .trim_d, .seed, .mismatch, .det_offset,
    .far_launch(far_launch[8]), .own_offset, .far_offset, .rotation, .launch(launch[8]), .det,
    .sample_offset, .sampled, .newest, .clk_rx
  );

  // Sequencer steps seen on STATUS, while the register port reads it
  localparam logic [3:0] RESET = 4'd0, BIAS_SETTLE = 4'd1, DETECTOR_ZERO = 4'd2, CLOCK_DETECT = 4'd3,
                         SLOTS_END = 4'd11, READY = 4'd12, POWER_DOWN = 4'd13;
  logic [3:0] state = RESET;
  logic state_known = 0;
  int clk_ser_edges = 0;
  int words_since_clk_rx = 0;
  int words = 0;
  logic [7:0] outside_warned = '0;

  function automatic logic step_allowed(input logic [3:0] from, input logic [3:0] to);
    if (to == from || to == RESET || to == POWER_DOWN || to == BIAS_SETTLE) return 1;
    if (to == DETECTOR_ZERO) return from == BIAS_SETTLE;
    if (to == CLOCK_DETECT) return from == DETECTOR_ZERO || (from > CLOCK_DETECT && from <= READY);
    if (to > CLOCK_DETECT && to <= SLOTS_END) return from >= CLOCK_DETECT && from <= SLOTS_END;
    if (to == READY) return from > CLOCK_DETECT && from <= SLOTS_END;
    return 0;
  endfunction

  always @(posedge clk_ser) clk_ser_edges++;
  always @(posedge clk_rx) words_since_clk_rx = 0;

  always @(posedge clk_word) begin
    words++;

    // Every step in order: bias settle, detector zero, clock detect, the slot steps, ready
    if (reg_address == 8'h01 && !reg_write) begin
      automatic logic [3:0] now = reg_read_data[3:0];
      if (state_known)
        assert (step_allowed(state, now))
          else $error("end %0d: sequencer went from step %0d to step %0d", end_index, state, now);
      state = now;
      state_known = 1;
    end else begin
      state_known = 0;
    end

    // Codes and trims known, and inside the fitted tables
    if (rst_n && loaded) begin
      assert (!$isunknown({code, tap_code, trim_a, trim_b, trim_d, clock_code, det_phase, lane_en, lane_mute,
                           lane_rmute, clock_en, clock_mute, clock_rmute, clock_short, tx_d}))
        else $error("end %0d: a code, trim or control is unknown", end_index);
      for (int l = 0; l < 8; l++)
        if (!outside_warned[l]) assert (int'(code[l]) >= replica_codes[end_index][0] && int'(code[l]) <= replica_codes[end_index][replica_count[end_index] - 1]
                && trim_value(trim_a[l]) >= trim_codes[end_index][0] && trim_value(trim_b[l]) >= trim_codes[end_index][0]
                && trim_value(trim_a[l]) <= trim_codes[end_index][trim_count[end_index] - 1]
                && trim_value(trim_b[l]) <= trim_codes[end_index][trim_count[end_index] - 1])
          else begin
            $warning("end %0d lane %0d: code %0d or trims %0d, %0d lie outside the fitted tables", end_index, l,
                     code[l], trim_value(trim_a[l]), trim_value(trim_b[l]));
            outside_warned[l] = 1;
          end
    end

    // Own clocks always, the receive clock in the steps that read it
    if (words > 4) assert (clk_ser_edges == 2) else $error("end %0d: clk_ser missing against clk_word", end_index);
    clk_ser_edges = 0;
    words_since_clk_rx++;
    if (state_known && state >= 4'd6 && state <= 4'd10)
      assert (words_since_clk_rx < 1000)
        else $error("end %0d: no clk_rx for 1 us while step %0d uses it", end_index, state);
  end

endmodule
