// PRBS7 checker, self-synchronising

module prbs7_checker (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        valid,
  input  logic [15:0] word,
  input  logic        clear,
  input  logic        counting,
  output logic        clean,
  output logic [15:0] errors
);

  logic [6:0]  history;
  logic [4:0]  word_errors;
  logic [16:0] error_sum;

  assign error_sum = {1'b0, errors} + 17'(word_errors);

  // predict each bit from the seven received before it
  function automatic logic [4:0] count_errors(input logic [6:0] start, input logic [15:0] received);
    logic [6:0] running;
    logic [4:0] count;
    running = start;
    count   = '0;
    for (int bit_index = 15; bit_index >= 0; bit_index--) begin
      count   = count + 5'(received[bit_index] != (running[6] ^ running[5]));
      running = {running[5:0], received[bit_index]};
    end
    return count;
  endfunction

  assign word_errors = count_errors(history, word);
  assign clean       = word_errors == 5'd0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history <= '0;
      errors  <= '0;
    end else begin
      if (valid) history <= word[6:0];

      // count the words of the shared bit counter, saturating
      if (clear) errors <= '0;
      else if (counting) errors <= error_sum[16] ? '1 : error_sum[15:0];
    end
  end

endmodule
