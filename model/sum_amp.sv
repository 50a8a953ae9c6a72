// Summing amplifier

`timescale 1ps/1fs

module sum_amp
  import aucbidi_model_pkg::*;
(
  input  int       end_index,
  input  logic     short_inputs,
  input  history_t pad_symbols,
  input  history_t replica_symbols,
  input  history_t far_symbols
);

  // Steps and pulses at the slicer input. The level at UI k and sub-phase f is the sum over m of
  // x[k-m] * pulse[f][m], the stored symbols x being +1 or -1 for a drive of +1/2 or -1/2.
  step_t own_step, replica_step, tap_out, far_step;
  pulse_t own_pulse, replica_pulse, far_pulse, echo_pulse;

  // Apply the single pole, exact for a signal linear between grid points
  function automatic step_t single_pole(input step_t drive, input real pole);
    /* verilator no_inline_task */
    step_t out;
    real tau = 1.0 / (2.0 * 3.141592653589793 * pole);
    real h = STEP_PS * 1e-12;
    real a = $exp(-h / tau);
    real b0 = 1.0 - tau / h * (1.0 - a);
    real b1 = tau / h * (1.0 - a) - a;
    real previous_in = 0.0;
    real previous_out = 0.0;
    for (int n = 0; n < POINTS; n++) begin
      out[n] = a * previous_out + b0 * drive[n] + b1 * previous_in;
      previous_in = drive[n];
      previous_out = out[n];
    end
    return out;
  endfunction

  // Half the change of a step over one UI
  function automatic real half_pulse(input real now_level, input real earlier_level);
    return 0.5 * (now_level - earlier_level);
  endfunction

  // Gain and pole on every table, each time a code changes
  function automatic void update(input step_t pad, input step_t through, input step_t replica, input step_t tap);
    step_t scaled;
    foreach (scaled[n]) scaled[n] = sum_gain[end_index] * pad[n];
    own_step = single_pole(scaled, sum_pole[end_index]);
    foreach (scaled[n]) scaled[n] = sum_gain[end_index] * replica[n];
    replica_step = single_pole(scaled, sum_pole[end_index]);
    foreach (scaled[n]) scaled[n] = sum_gain[end_index] * through[n];
    far_step = single_pole(scaled, sum_pole[end_index]);
    tap_out = tap;

    // The tap follows the own data, the replica may be muted on its own
    for (int f = 0; f < GRID; f++) begin
      for (int m = 0; m < TAPS; m++) begin
        int now = held(GRID * m + f);
        int earlier = GRID * (m - 1) + f;
        if (earlier < 0) begin
          own_pulse[f][m] = half_pulse(own_step[now] + tap_out[now], 0.0);
          replica_pulse[f][m] = half_pulse(replica_step[now], 0.0);
          far_pulse[f][m] = half_pulse(far_step[now], 0.0);
        end else begin
          earlier = held(earlier);
          own_pulse[f][m] = half_pulse(own_step[now] + tap_out[now], own_step[earlier] + tap_out[earlier]);
          replica_pulse[f][m] = half_pulse(replica_step[now], replica_step[earlier]);
          far_pulse[f][m] = half_pulse(far_step[now], far_step[earlier]);
        end
      end
    end
  endfunction

  // Slicer input: gain and pole on (pad - replica), the tap, far launch through the line, offset
  function automatic real slicer_input(input int own_index, input int own_phase, input int far_index,
                                       input int far_phase);
    real own = 0.0;
    real far = 0.0;
    if (short_inputs) return sum_offset[end_index];
    for (int m = 0; m < TAPS; m++) begin
      int k = (own_index - m) & (HISTORY - 1);
      own += pad_symbols[k] * own_pulse[own_phase][m] - replica_symbols[k] * replica_pulse[own_phase][m];
      far += far_symbols[(far_index - m) & (HISTORY - 1)] * far_pulse[far_phase][m];
    end
    return own + far + sum_offset[end_index];
  endfunction

  // Worst own-data echo over every phase for PRBS7 data, offset excluded.
  // The late part keeps only what the echo step does after the first 1.5 UI (the far pad's reflection).
  function automatic real worst_echo(input bit late_only);
    real early = own_step[LATE_ECHO_POINTS] - replica_step[LATE_ECHO_POINTS];
    for (int f = 0; f < GRID; f++) begin
      for (int m = 0; m < TAPS; m++) begin
        int now = held(GRID * m + f);
        int earlier = GRID * (m - 1) + f;
        real level_now = own_step[now] - replica_step[now];
        real level_earlier = earlier < 0 ? 0.0 : own_step[held(earlier)] - replica_step[held(earlier)];
        if (late_only) begin
          level_now = now <= LATE_ECHO_POINTS ? 0.0 : level_now - early;
          level_earlier = earlier <= LATE_ECHO_POINTS ? 0.0 : level_earlier - early;
          echo_pulse[f][m] = half_pulse(level_now, level_earlier);
        end else begin
          echo_pulse[f][m] = own_pulse[f][m] - replica_pulse[f][m];
        end
      end
    end
    return echo_worst(echo_pulse);
  endfunction

endmodule
