// PRBS7 bit counter shared by the bit-lanes

module prbs7_bit_counter #(
  parameter int LANES = 8
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             enable,
  input  logic             valid,
  input  logic [LANES-1:0] locked,
  input  logic             clear,
  output logic             counting,
  output logic [31:0]      bits
);

  logic [27:0] words;

  // Count a word only once every checker has locked, so that each bit-lane's
  // error count covers exactly the bits counted here.
  assign counting = enable && valid && (&locked) && !clear;
  assign bits     = {words, 4'd0};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) words <= '0;
    else if (clear) words <= '0;
    else if (counting && words != '1) words <= words + 28'd1;
  end

endmodule
