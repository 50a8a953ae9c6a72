// Slicer

`timescale 1ps/1fs

module slicer
  import aucbidi_model_pkg::*;
(
  input  logic       loaded,
  input  int         end_index,
  input  int         stream,
  input  logic [5:0] trim,
  input  int         seed,
  input  logic       mismatch,
  input  real        extra_offset,
  output real        offset,
  output real        threshold
);

  // Draw the mismatch once, from the seed and this slicer's stream
  always @(posedge loaded or seed or mismatch or extra_offset)
    if (loaded) offset = (mismatch ? offset_sigma[end_index] * gaussian(seed, stream) : 0.0) + extra_offset;

  // Threshold between the measured trim codes
  always @(posedge loaded or trim)
    if (loaded)
      threshold = interpolate(real'(trim_value(trim)), trim_codes[end_index], trim_threshold[end_index],
                              trim_count[end_index]);

  function automatic logic decide(input real level);
    return level + offset > threshold;
  endfunction

endmodule
