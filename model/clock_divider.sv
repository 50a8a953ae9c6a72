// Clock divider

`timescale 1ps/1fs

module clock_divider
  import aucbidi_model_pkg::*;
(
  input  int          end_index,
  input  logic [47:0] far_clock_launch,
  input  logic        enable,
  input  int          sample_offset,
  input  int          rotation,
  output int          sampled,
  output int          newest,
  output logic        clk_rx
);

  initial begin
    clk_rx = 0;
    sampled = -1;
    newest = -1;
  end

  // Follow each far clock word to the instant its last bit is sampled, then to the word clock.
  // The start state moves the word boundary by whole bits.
  always @(far_clock_launch) begin
    if (enable && far_clock_launch[15:0] != '0) begin
      automatic int last = int'(far_clock_launch[47:16]) + 7 + rotation;
      automatic real delay = (15 + rotation) * UI_PS + copy_delay[1 - end_index] * 1e12 + sample_offset * STEP_PS;
      fork
        begin
          #(delay) sampled = last;
          #(DESERIALISER_PS) newest = last;
          clk_rx = 1;
          #(4 * UI_PS) clk_rx = 0;
        end
      join_none
    end
  end

endmodule
