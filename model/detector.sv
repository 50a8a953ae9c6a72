// Clock detector

`timescale 1ps/1fs

module detector
  import aucbidi_model_pkg::*;
(
  input  logic       loaded,
  input  int         end_index,
  input  logic [5:0] trim_d,
  input  int         seed,
  input  logic       mismatch,
  input  real        extra_offset,
  output real        offset,
  output real        threshold
);

  slicer comparator (
    .loaded, .end_index, .stream(64 * end_index + 40), .trim(trim_d), .seed, .mismatch, .extra_offset,
    .offset, .threshold
  );

  // Sample point, in grid points after an own clock edge, for an 8 GHz phase of 0, 0.5, 1.0 or 1.5 UI
  function automatic int sample_point(input int edge_count, input logic [1:0] det_phase);
    return GRID * 8 * edge_count + GRID / 2 * int'(det_phase);
  endfunction

  function automatic logic decide(input real level);
    return comparator.decide(level);
  endfunction

endmodule
