// Gearbox loop-back test

`timescale 1ps/1ps

module gearbox_test;

  logic             clk_word = 1'b0;
  logic             clk_ser = 1'b0;
  logic             clk_rx = 1'b0;
  logic             rst_n = 1'b0;
  logic             rst_word_n, rst_ser_n, rst_rx_n;
  logic [7:0][15:0] word = '0;
  logic [7:0][7:0]  tx_d;
  logic [7:0][7:0]  rx_d = '0;
  logic [7:0][15:0] rx_word;
  logic             valid;
  int               rx_phase = 130;
  int               count = 0;

  always #250 clk_ser = ~clk_ser;
  always @(posedge clk_ser) clk_word <= ~clk_word;
  initial begin
    void'($value$plusargs("rx_phase=%d", rx_phase));
    #(rx_phase);
    forever #250 clk_rx = ~clk_rx;
  end

  reset_sync word_reset (.clk(clk_word), .rst_n, .rst_sync_n(rst_word_n));
  reset_sync ser_reset  (.clk(clk_ser),  .rst_n, .rst_sync_n(rst_ser_n));
  reset_sync rx_reset   (.clk(clk_rx),   .rst_n, .rst_sync_n(rst_rx_n));

  tx_gearbox transmit (.clk_word, .rst_word_n, .clk_ser, .rst_ser_n, .word, .tx_d);
  rx_gearbox receive (.clk_rx, .rst_rx_n, .rx_d, .clk_ser, .rst_ser_n, .clk_word, .rst_word_n, .rx_word, .valid);

  // a new word on every clk_word edge, lane L offset by L
  always @(posedge clk_word) begin
    if (rst_word_n) begin
      count <= count + 1;
      for (int lane = 0; lane < 8; lane++) word[lane] <= 16'((count * 16'h3A5B + 16'h1C2D) ^ (lane * 16'h0101));
      if (count < 40) $display("sent %0d %016b", count, 16'((count * 16'h3A5B + 16'h1C2D)));
    end
  end

  // the analog side takes tx_d at each clk_ser edge, loop it back on clk_rx
  logic [7:0][7:0] line_byte = '0;

  always @(posedge clk_ser) begin
    line_byte <= tx_d;
    if (rst_ser_n) $display("serial %08b", tx_d[0]);
  end

  always @(posedge clk_rx) rx_d <= line_byte;

  always @(posedge clk_word) begin
    if (valid) $display("received %016b lane3 %016b", rx_word[0], rx_word[3] ^ 16'h0303);
  end

  initial begin
    repeat (4) @(posedge clk_word);
    rst_n = 1'b1;
    repeat (60) @(posedge clk_word);
    $finish;
  end

endmodule
