// PRBS7 lock and bit count shared by the bit-lanes

module prbs7_bit_counter #(
  parameter int LANES      = 8,
  parameter int LOCK_WORDS = 4
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             enable,
  input  logic             valid,
  input  logic [LANES-1:0] clean,
  input  logic             clear,
  output logic             counting,
  output logic [31:0]      bits
);

  logic [2:0]  clean_words;
  logic        locked;
  logic [27:0] words;

  if (LOCK_WORDS < 1 || LOCK_WORDS > 8) begin : lock_range
    $error("prbs7_bit_counter: a lock after %0d words does not fit its counter", LOCK_WORDS);
  end

  // Lock once every bit-lane has checked a few words in a row without error,
  // and count from then on, so that each bit-lane's error count covers
  // exactly the bits counted here. Disabling drops the lock.
  assign counting = enable && valid && locked && !clear;
  assign bits     = {words, 4'd0};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      clean_words <= '0;
      locked      <= 1'b0;
      words       <= '0;
    end else begin
      if (!enable) begin
        clean_words <= '0;
        locked      <= 1'b0;
      end else if (valid && !locked) begin
        if (!(&clean)) clean_words <= '0;
        else if (clean_words == 3'(LOCK_WORDS - 1)) locked <= 1'b1;
        else clean_words <= clean_words + 3'd1;
      end

      if (clear) words <= '0;
      else if (counting && words != '1) words <= words + 28'd1;
    end
  end

endmodule
