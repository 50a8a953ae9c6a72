// Delayed echo tap

`timescale 1ps/1fs

module echo_tap
  import aucbidi_model_pkg::*;
(
  input int end_index
);

  // Weight the own data's transitions, late by the round trip
  // The far pad's reflection is a pulse about one UI wide, so the tap takes the
  // delayed data less the same data one UI later, in the replica's own shape.
  function automatic step_t step_for(input step_t replica_step, input logic signed [4:0] tap_code);
    step_t step;
    int delay = tap_delay[end_index];
    real settled = replica_step[POINTS - 1];
    real weight = real'(tap_code) * tap_step[end_index];
    real early, late;
    if (settled == 0.0) $fatal(1, "echo tap: the replica step never settles away from zero");
    for (int n = 0; n < POINTS; n++) begin
      early = n < delay ? 0.0 : replica_step[n - delay];
      late = n < delay + GRID ? 0.0 : replica_step[n - delay - GRID];
      step[n] = weight * (early - late) / settled;
    end
    return step;
  endfunction

endmodule
