// Transmit gearbox, 16 bits at clk_word to 8 bits at clk_ser

module tx_gearbox (
  input  logic             clk_word,
  input  logic             rst_word_n,
  input  logic             clk_ser,
  input  logic             rst_ser_n,
  input  logic [7:0][15:0] word,
  output logic [7:0][7:0]  tx_d
);

  logic             toggle_word;
  logic             toggle_ser;
  logic [7:0][7:0]  byte_next;

  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) toggle_word <= 1'b0;
    else             toggle_word <= ~toggle_word;
  end

  // Both clocks come from one source, so this crossing is synchronous. The
  // word comes from clk_word registers and ports and holds for the whole
  // word cycle. The toggle differs from its last clk_ser sample only on the
  // clk_ser edge half a cycle after a clk_word edge, which therefore takes
  // the first byte, and the next edge takes the second.
  for (genvar lane = 0; lane < 8; lane++) begin : lanes
    assign byte_next[lane] = (toggle_word != toggle_ser) ? word[lane][15:8] : word[lane][7:0];
  end

  always_ff @(posedge clk_ser or negedge rst_ser_n) begin
    if (!rst_ser_n) begin
      toggle_ser <= 1'b0;
      tx_d       <= '0;
    end else begin
      toggle_ser <= toggle_word;
      tx_d       <= byte_next;
    end
  end

endmodule
