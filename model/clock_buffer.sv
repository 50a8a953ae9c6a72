// Clock buffer and launch copy

`timescale 1ps/1fs

module clock_buffer
  import aucbidi_model_pkg::*;
(
  input int   end_index,
  input logic bench_source
);

  real eye_centre;

  // Sample at the far eye centre, late by this end's buffer and early by the far end's copy.
  // The bench far source already leaves late by the buffer delay, so neither term applies to it.
  function automatic int sample_offset(input step_t far_step);
    real peak = 0.0;
    int first = -1;
    int last = -1;
    real delay;
    for (int n = 0; n < POINTS; n++) begin
      real pulse = far_step[n] - (n < GRID ? 0.0 : far_step[n - GRID]);
      if (pulse > peak) peak = pulse;
    end
    if (peak <= 0.0) $fatal(1, "clock buffer: the far pulse has no positive peak");
    for (int n = 0; n < POINTS; n++) begin
      real pulse = far_step[n] - (n < GRID ? 0.0 : far_step[n - GRID]);
      if (pulse >= 0.98 * peak) begin
        if (first < 0) first = n;
        last = n;
      end
    end
    eye_centre = 0.5 * (first + last) * STEP_PS;
    delay = bench_source ? eye_centre : eye_centre + (buffer_delay[end_index] - copy_delay[1 - end_index]) * 1e12;
    return int'($floor(delay / STEP_PS + 0.5));
  endfunction

endmodule
