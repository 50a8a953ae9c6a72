// Replica

`timescale 1ps/1fs

module replica
  import aucbidi_model_pkg::*;
(
  input int end_index
);

  // Interpolate between the two measured codes around this one
  function automatic step_t step_at(input logic [4:0] code);
    step_t step;
    int below = 0;
    real weight;
    while (below < replica_count[end_index] - 2 && int'(code) > replica_codes[end_index][below + 1]) below++;
    weight = real'(int'(code) - replica_codes[end_index][below]) /
             real'(replica_codes[end_index][below + 1] - replica_codes[end_index][below]);
    for (int n = 0; n < POINTS; n++)
      step[n] = (1.0 - weight) * replica_steps[end_index][below][n] + weight * replica_steps[end_index][below + 1][n];
    return step;
  endfunction

endmodule
