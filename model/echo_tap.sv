// Delayed echo tap

`timescale 1ps/1fs

module echo_tap
  import aucbidi_model_pkg::*;
(
  input int end_index
);

  // Scale the measured response by the code
  // The table is the tap's own contribution at the slicer input for one code and one
  // rising own transition, so it already holds the round trip, the pulse and the pole.
  function automatic step_t step_for(input logic signed [4:0] tap_code);
    step_t step;
    real weight = real'(tap_code);
    for (int n = 0; n < POINTS; n++) step[n] = weight * tap_step[end_index][n];
    return step;
  endfunction

endmodule
