// Bit-lane

`timescale 1ps/1fs

module lane
  import aucbidi_model_pkg::*;
(
  input  logic              loaded,
  input  int                end_index,
  input  int                lane_index,
  input  logic              bench_source,
  input  logic              clk_ser,
  input  logic [7:0]        tx_d,
  input  logic              en,
  input  logic              mute,
  input  logic              rmute,
  input  logic              force_prbs,
  input  logic              absent,
  input  logic [4:0]        code,
  input  logic signed [4:0] tap_code,
  input  logic [5:0]        trim_a,
  input  logic [5:0]        trim_b,
  input  int                seed,
  input  logic              mismatch,
  input  real               stuck_offset,
  input  logic [47:0]       far_launch,
  input  int                own_offset,
  input  int                far_offset,
  input  int                sample_offset,
  input  int                rotation,
  input  int                latency,
  input  int                sampled,
  input  int                newest,
  input  logic              clk_rx,
  output logic [47:0]       launch,
  output logic [7:0]        rx_d
);

  history_t pad_symbols, replica_symbols, far_symbols;
  real offset_a, threshold_a, offset_b, threshold_b;

  // Sampled levels and decisions, indexed by far bit
  real levels [DECISIONS];
  logic [DECISIONS-1:0] decisions = '0;
  int decided = -1;
  int level_warnings = 0;

  driver launcher (
    .clk_ser, .tx_d, .en, .mute, .rmute, .force_prbs, .absent, .prbs_seed(7'(8'h1D + 8'(7 * lane_index))),
    .muted_symbol(mute_symbol[end_index]), .launch, .pad_symbols, .replica_symbols
  );

  line channel (
    .end_index, .bench_source, .far_launch, .far_muted_symbol(bench_source ? 0.0 : mute_symbol[1 - end_index]),
    .far_symbols
  );

  replica replica_load (.end_index);

  echo_tap tap (.end_index);

  sum_amp sum (
    .end_index, .short_inputs(1'b0), .pad_symbols, .replica_symbols, .far_symbols
  );

  slicer slicer_a (
    .loaded, .end_index, .stream(64 * end_index + 4 * lane_index), .trim(trim_a), .seed, .mismatch,
    .extra_offset(stuck_offset), .offset(offset_a), .threshold(threshold_a)
  );

  slicer slicer_b (
    .loaded, .end_index, .stream(64 * end_index + 4 * lane_index + 1), .trim(trim_b), .seed, .mismatch,
    .extra_offset(0.0), .offset(offset_b), .threshold(threshold_b)
  );

  deserialiser words (
    .clk_rx, .newest, .decisions, .latency, .rx_d
  );

  // Rebuild the slicer-input tables when a code changes
  always @(posedge loaded or code or tap_code) begin
    if (loaded) begin
      automatic step_t replica_step = replica_load.step_at(code);
      sum.update(channel.pad(), channel.through(), replica_step, tap.step_for(tap_code));
    end
  end

  // Slice every far bit up to the one just sampled.
  // Slicer a takes the bits that land on the odd outputs, whatever the rotation and latency.
  always @(sampled) begin
    automatic int own_shift = far_offset - own_offset + sample_offset;
    automatic int own_delay = own_shift >>> 4;
    automatic int own_phase = own_shift & (GRID - 1);
    automatic int far_delay = sample_offset >>> 4;
    automatic int far_phase = sample_offset & (GRID - 1);
    automatic int first = decided + 1;
    if (first < sampled - DECISIONS + 1) first = sampled - DECISIONS + 1;
    for (int j = first; j <= sampled; j++) begin
      automatic real level = sum.slicer_input(j + own_delay, own_phase, j + far_delay, far_phase);
      automatic logic decision = ((rotation - latency - j) & 1) == 0 ? slicer_a.decide(level) : slicer_b.decide(level);
      levels[j & (DECISIONS - 1)] = level;
      decisions[j & (DECISIONS - 1)] = decision;

      // Levels must stay inside the summing amplifier's linear range
      assert (magnitude(level - sum_offset[end_index]) <= sum_gain[end_index] * SUM_INPUT_RANGE) else begin
        if (level_warnings == 0)
          $warning("end %0d lane %0d: slicer input %.1f mV is outside the summing amplifier's range",
                   end_index, lane_index, level * 1e3);
        level_warnings++;
      end
    end
    decided = sampled;
  end

endmodule
