// Median of eight codes, one candidate a cycle

module median8 (
  input  logic           clk,
  input  logic           rst_n,
  input  logic           start,
  input  logic [7:0][4:0] codes,
  output logic           done,
  output logic [4:0]     median
);

  logic       running;
  logic [4:0] candidate;
  logic [4:0] fourth;
  logic [4:0] fifth;
  logic       have_fourth;
  logic       have_fifth;
  logic [3:0] at_or_below;

  // count the codes at or below the candidate
  always_comb begin
    at_or_below = '0;
    for (int lane = 0; lane < 8; lane++)
      at_or_below = at_or_below + 4'(codes[lane] <= candidate);
  end

  // The fourth and fifth smallest codes are the first candidates that
  // reach counts of 4 and 5, and the median rounds their mean up.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running     <= 1'b0;
      candidate   <= '0;
      fourth      <= '0;
      fifth       <= '0;
      have_fourth <= 1'b0;
      have_fifth  <= 1'b0;
      done        <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        running     <= 1'b1;
        candidate   <= '0;
        have_fourth <= 1'b0;
        have_fifth  <= 1'b0;
      end else if (running) begin
        if (!have_fourth && at_or_below >= 4'd4) begin
          fourth      <= candidate;
          have_fourth <= 1'b1;
        end
        if (!have_fifth && at_or_below >= 4'd5) begin
          fifth      <= candidate;
          have_fifth <= 1'b1;
        end
        if (candidate == 5'd31) begin
          running <= 1'b0;
          done    <= 1'b1;
        end
        candidate <= candidate + 5'd1;
      end
    end
  end

  assign median = 5'((6'(fourth) + 6'(fifth) + 6'd1) >> 1);

endmodule
