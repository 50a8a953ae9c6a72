// Clock lane

`timescale 1ps/1fs

module clock_lane
  import aucbidi_model_pkg::*;
(
  input  logic        loaded,
  input  int          end_index,
  input  logic        clk_ser,
  input  logic        en,
  input  logic        mute,
  input  logic        rmute,
  input  logic        absent,
  input  logic [4:0]  code,
  input  logic        short_inputs,
  input  logic [1:0]  det_phase,
  input  logic [5:0]  trim_d,
  input  int          seed,
  input  logic        mismatch,
  input  real         det_offset,
  input  logic [47:0] far_launch,
  input  int          own_offset,
  input  int          far_offset,
  input  int          rotation,
  output logic [47:0] launch,
  output logic        det,
  output int          sample_offset,
  output int          sampled,
  output int          newest,
  output logic        clk_rx
);

  history_t clock_symbols, replica_symbols, far_symbols;
  int edges = 0;
  real detector_offset, detector_threshold;
  real level;

  initial begin
    det = 0;
    sample_offset = 0;
  end

  // Own clock as a 1010 word, launched on the quadrature phase
  // The muted clock's leak is judged on transistors by the detector bench, so no muted level is given here.
  driver launcher (
    .clk_ser, .tx_d(8'b1010_1010), .en, .mute, .rmute, .force_prbs(1'b0), .absent, .prbs_seed(7'h7F),
    .muted_symbol(0.0),
    .launch, .pad_symbols(clock_symbols), .replica_symbols
  );

  line channel (
    .end_index, .bench_source(1'b0), .far_launch, .far_muted_symbol(0.0), .far_symbols
  );

  replica replica_load (.end_index);

  sum_amp sum_copy (
    .end_index, .short_inputs, .pad_symbols(clock_symbols), .replica_symbols, .far_symbols
  );

  clock_buffer buffer (.end_index, .bench_source(1'b0));

  clock_divider divider (
    .end_index, .far_clock_launch(far_launch), .enable(en && !short_inputs), .sample_offset, .rotation,
    .sampled, .newest, .clk_rx
  );

  detector detect (
    .loaded, .end_index, .trim_d, .seed, .mismatch, .extra_offset(det_offset),
    .offset(detector_offset), .threshold(detector_threshold)
  );

  // Rebuild the tables and the sampling instant when the code changes
  always @(posedge loaded or code) begin
    if (loaded) begin
      automatic step_t no_tap = '{default: 0.0};
      sum_copy.update(channel.pad(), channel.through(), replica_load.step_at(code), no_tap);
      sample_offset = buffer.sample_offset(sum_copy.far_step);
    end
  end

  // Decide on the sample taken after the previous edge, both clocks launched late by half a UI and the skew
  always @(posedge clk_ser) begin
    if (loaded && edges > 0) begin
      automatic int instant = detect.sample_point(edges - 1, det_phase);
      automatic int own_shift = instant - GRID / 2 - int'($floor(skew[end_index] * 1e12 / STEP_PS + 0.5));
      automatic int far_shift = instant - (far_offset - own_offset) - GRID / 2
                                - int'($floor(skew[1 - end_index] * 1e12 / STEP_PS + 0.5));
      level = sum_copy.slicer_input(own_shift >>> 4, own_shift & (GRID - 1), far_shift >>> 4, far_shift & (GRID - 1));
      det <= detect.decide(level);
    end
    edges++;
  end

endmodule
