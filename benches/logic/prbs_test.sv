// PRBS7 generator and checker test

`timescale 1ps/1ps

module prbs_test;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [15:0] word;
  logic [15:0] received = '0;
  logic        valid = 1'b0;
  logic        enable = 1'b0;
  logic        clear = 1'b0;
  logic [15:0] errors;
  logic [31:0] bits;
  logic        clean;
  logic        counting;
  int          flip = -1;
  int          flip_bit = 9;

  always #500 clk = ~clk;

  prbs7_generator generator (.clk, .rst_n, .word);
  prbs7_checker checker_under_test (.clk, .rst_n, .valid, .word(received), .clear, .counting, .clean, .errors);
  prbs7_bit_counter #(.LANES(1)) bit_counter (.clk, .rst_n, .enable, .valid, .clean, .clear, .counting, .bits);

  // loop the generator into the checker, flipping one bit on request
  always @(posedge clk) begin
    received <= (flip >= 0) ? word ^ (16'd1 << flip) : word;
    valid    <= rst_n;
  end

  initial begin
    void'($value$plusargs("flip=%d", flip_bit));
    repeat (3) @(negedge clk);
    rst_n = 1'b1;

    // first words of the generator, first bit in bit 15
    for (int index = 0; index < 20; index++) begin
      @(negedge clk);
      $display("word %0d %016b", index, word);
    end

    // check a clean stream, then one flipped bit
    enable = 1'b1;
    repeat (40) @(negedge clk);
    $display("clean errors %0d bits %0d", errors, bits);
    flip = flip_bit;
    @(negedge clk);
    flip = -1;
    repeat (10) @(negedge clk);
    $display("flipped errors %0d bits %0d", errors, bits);
    clear = 1'b1;
    @(negedge clk);
    clear = 1'b0;
    @(negedge clk);
    $display("cleared errors %0d bits %0d", errors, bits);
    $finish;
  end

endmodule
