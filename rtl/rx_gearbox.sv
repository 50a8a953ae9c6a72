// Receive gearbox, 8 bits at clk_rx to 16 bits at clk_word

module rx_gearbox (
  input  logic             clk_rx,
  input  logic             rst_rx_n,
  input  logic [7:0][7:0]  rx_d,
  input  logic             clk_word,
  input  logic             rst_word_n,
  output logic [7:0][15:0] rx_word,
  output logic             valid
);

  // The clocks are mesochronous, so once the read side has started it reads
  // one word every cycle. It starts on the first cycle that its synchroniser
  // shows an entry written, and the synchroniser is two words late, so every
  // entry is read two words after it was written. The next write to the same
  // entry begins half a word before the pointer passes the fourth entry
  // after it, which is 3.5 words after the first write. Four entries
  // therefore keep a margin of half a word on the rewrite and of two words on
  // the read. The pointers count twice the depth, so that a stopped clk_rx is
  // told from a full FIFO.
  localparam int DEPTH = 4;

  logic [7:0][7:0] memory_first [DEPTH];
  logic [7:0][7:0] memory_second [DEPTH];
  logic            second_half;
  logic [2:0]      write_binary;
  logic [2:0]      write_gray;
  logic [2:0]      write_next;

  // pair the bytes into words, so the pointer moves once a word cycle
  assign write_next = write_binary + 3'd1;

  always_ff @(posedge clk_rx or negedge rst_rx_n) begin
    if (!rst_rx_n) begin
      second_half  <= 1'b0;
      write_binary <= '0;
      write_gray   <= '0;
    end else begin
      second_half <= ~second_half;
      if (second_half) begin
        write_binary <= write_next;
        write_gray   <= write_next ^ (write_next >> 1);
      end
    end
  end

  always_ff @(posedge clk_rx) begin
    if (!second_half) memory_first[write_binary[1:0]] <= rx_d;
    else              memory_second[write_binary[1:0]] <= rx_d;
  end

  // read side
  logic [2:0] write_gray_seen;
  logic [2:0] write_seen;
  logic [2:0] read_binary;
  logic [2:0] level;
  logic       running;
  logic       reading;

  sync_bits #(.WIDTH(3)) write_pointer_sync (
    .clk(clk_word), .rst_n(rst_word_n), .d(write_gray), .q(write_gray_seen)
  );

  for (genvar bit_index = 0; bit_index < 3; bit_index++) begin : gray_to_binary
    assign write_seen[bit_index] = ^(write_gray_seen >> bit_index);
  end

  // The level reads 1 while words flow, and 0 or 2 where the write lands on
  // the synchroniser's sampling edge. Any other level means that clk_rx has
  // stopped or slipped, and the read side waits for the next entry to start
  // again.
  assign level   = write_seen - read_binary;
  assign reading = running ? level <= 3'd2 : level == 3'd1;

  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) begin
      read_binary <= '0;
      running     <= 1'b0;
      valid       <= 1'b0;
      rx_word     <= '0;
    end else if (reading) begin
      for (int lane = 0; lane < 8; lane++)
        rx_word[lane] <= {memory_first[read_binary[1:0]][lane], memory_second[read_binary[1:0]][lane]};
      read_binary <= read_binary + 3'd1;
      running     <= 1'b1;
      valid       <= 1'b1;
    end else begin
      if (level != 3'd0) read_binary <= write_seen;
      running <= 1'b0;
      valid   <= 1'b0;
    end
  end

endmodule
