// Deserialiser

`timescale 1ps/1fs

module deserialiser
  import aucbidi_model_pkg::*;
(
  input  logic                 clk_rx,
  input  int                   newest,
  input  logic [DECISIONS-1:0] decisions,
  input  int                   latency,
  output logic [7:0]           rx_d
);

  initial rx_d = '0;

  // Hand over the last eight decisions, oldest in rx7, late by the extra latency
  always @(posedge clk_rx) begin
    automatic logic [7:0] word;
    for (int position = 0; position < 8; position++)
      word[position] = decisions[(newest - latency - position) & (DECISIONS - 1)];
    rx_d <= word;
  end

endmodule
