// Pad and line

`timescale 1ps/1fs

module line
  import aucbidi_model_pkg::*;
(
  input  int          end_index,
  input  logic        bench_source,
  input  logic [47:0] far_launch,
  input  real         far_muted_symbol,
  output history_t    far_symbols
);

  initial foreach (far_symbols[i]) far_symbols[i] = 0.0;

  // Own launch at the pad, with the far pad's reflection in it
  function automatic step_t pad();
    return pad_step[end_index];
  endfunction

  // Far launch arriving at the pad
  function automatic step_t through();
    return bench_source ? farend_step[end_index] : through_step[1 - end_index];
  endfunction

  // Record the far end's symbols as they leave it
  always @(far_launch) begin
    automatic int first = int'(far_launch[47:16]);
    for (int i = 0; i < 8; i++)
      far_symbols[(first + i) & (HISTORY - 1)] = far_launch[2 * i +: 2] == MUTED_CODE ? far_muted_symbol
                                                 : symbol_value(far_launch[2 * i +: 2]);
  end

endmodule
