// Transmit bytes for the transistor lane bench: tx_gearbox's tx_d for a list of words
//
// Every bit-lane takes the same 16-bit words, one per clk_word cycle from the
// file given as +words=PATH (hexadecimal, one word a line, +count=N of them).
// The bench prints bit-lane 0's tx_d after each clk_ser edge from the first
// edge after the first word, as eight binary digits, tx_d[7] on the left, and
// prints "done" after two bytes a word.

`timescale 1ps/1ps

module gearbox_source;

  logic             clk_word = 1'b0;
  logic             clk_ser = 1'b0;
  logic             rst_n = 1'b0;
  logic             rst_word_n, rst_ser_n;
  logic [7:0][15:0] word = '0;
  logic [7:0][7:0]  tx_d;
  logic [15:0]      words [0:65535];
  string            path;
  int               count = 0;
  int               applied = 0;
  int               printed = 0;
  time              first_word_at = 0;

  // clk_ser at 2 GHz and clk_word at 1 GHz from it, as the logic takes them
  always #250 clk_ser = ~clk_ser;
  always @(posedge clk_ser) clk_word <= ~clk_word;

  reset_sync word_reset (.clk(clk_word), .rst_n, .rst_sync_n(rst_word_n));
  reset_sync ser_reset  (.clk(clk_ser),  .rst_n, .rst_sync_n(rst_ser_n));

  tx_gearbox transmit (.clk_word, .rst_word_n, .clk_ser, .rst_ser_n, .word, .tx_d);

  // a new word on every clk_word edge once the reset is released
  always @(posedge clk_word) begin
    if (rst_word_n && applied < count) begin
      for (int lane = 0; lane < 8; lane++) word[lane] <= words[applied];
      if (applied == 0) first_word_at = $time;
      applied <= applied + 1;
    end
  end

  // tx_d as the analog side takes it, after each clk_ser edge that follows the first word
  always @(posedge clk_ser) begin
    #1;
    if (applied > 0 && $time > first_word_at + 1) begin
      $display("%08b", tx_d[0]);
      printed++;
      if (printed == 2 * count) begin
        $display("done");
        $finish;
      end
    end
  end

  initial begin
    if (!$value$plusargs("words=%s", path) || !$value$plusargs("count=%d", count) || count < 1 || count > 65536) begin
      $display("error: give +words=PATH and +count=N, N from 1 to 65536");
      $finish;
    end
    $readmemh(path, words, 0, count - 1);
    repeat (4) @(posedge clk_word);
    rst_n = 1'b1;
    // a bound by count, not time: reset release, latency and two bytes a word
    repeat (count + 16) @(posedge clk_word);
    $display("error: the gearbox gave %0d bytes of %0d", printed, 2 * count);
    $finish;
  end

endmodule
