// Clock detector samples into the word clock

module detector_capture (
  input  logic       clk_ser,
  input  logic       rst_ser_n,
  input  logic       det,
  input  logic       clk_word,
  input  logic       rst_word_n,
  output logic [1:0] samples
);

  logic det_newer;
  logic det_older;

  always_ff @(posedge clk_ser or negedge rst_ser_n) begin
    if (!rst_ser_n) begin
      det_newer <= 1'b0;
      det_older <= 1'b0;
    end else begin
      det_newer <= det;
      det_older <= det_newer;
    end
  end

  // synchronous crossing, two clk_ser decisions per word
  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) samples <= '0;
    else             samples <= {det_older, det_newer};
  end

endmodule
