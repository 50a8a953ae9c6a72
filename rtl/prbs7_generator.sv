// PRBS7 generator, 16 bits a cycle

module prbs7_generator #(
  parameter logic [6:0] SEED = 7'h7F
) (
  input  logic        clk,
  input  logic        rst_n,
  output logic [15:0] word
);

  logic [6:0]  state;
  logic [6:0]  state_next;
  logic [15:0] word_next;

  // advance x^7 + x^6 + 1 by sixteen bits, first bit into bit 15
  function automatic logic [22:0] advance(input logic [6:0] start);
    logic [6:0]  running;
    logic [15:0] bits;
    running = start;
    for (int bit_index = 15; bit_index >= 0; bit_index--) begin
      bits[bit_index] = running[6] ^ running[5];
      running = {running[5:0], bits[bit_index]};
    end
    return {running, bits};
  endfunction

  assign {state_next, word_next} = advance(state);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= SEED;
      word  <= '0;
    end else begin
      state <= state_next;
      word  <= word_next;
    end
  end

endmodule
