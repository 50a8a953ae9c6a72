// Receive gearbox, 8 bits at clk_rx to 16 bits at clk_word

module rx_gearbox #(
  parameter int START_LEVEL = 2
) (
  input  logic             clk_rx,
  input  logic             rst_rx_n,
  input  logic [7:0][7:0]  rx_d,
  input  logic             clk_word,
  input  logic             rst_word_n,
  output logic [7:0][15:0] rx_word,
  output logic             valid
);

  logic [7:0][15:0] memory [8];
  logic [7:0][7:0]  held;
  logic             second_half;
  logic [3:0]       write_binary;
  logic [3:0]       write_gray;
  logic [3:0]       write_next;

  // pair the bytes into words, so the pointer moves once a word cycle
  assign write_next = write_binary + 4'd1;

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
    if (!second_half) held <= rx_d;
  end

  logic [7:0][15:0] entry;

  for (genvar lane = 0; lane < 8; lane++) begin : lanes
    assign entry[lane] = {held[lane], rx_d[lane]};
  end

  always_ff @(posedge clk_rx) begin
    if (second_half) memory[write_binary[2:0]] <= entry;
  end

  // read side
  logic [3:0] write_gray_seen;
  logic [3:0] write_seen;
  logic [3:0] read_binary;
  logic [3:0] level;
  logic       running;

  sync_bits #(.WIDTH(4)) write_pointer_sync (
    .clk(clk_word), .rst_n(rst_word_n), .d(write_gray), .q(write_gray_seen)
  );

  for (genvar bit_index = 0; bit_index < 4; bit_index++) begin : gray_to_binary
    assign write_seen[bit_index] = ^(write_gray_seen >> bit_index);
  end

  assign level = write_seen - read_binary;

  // Read one word a cycle once the level has reached START_LEVEL. The clocks
  // are mesochronous, so the level then stays put until clk_rx stops, and
  // the read side waits for it again without any reset.
  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) begin
      read_binary <= '0;
      running     <= 1'b0;
      valid       <= 1'b0;
      rx_word     <= '0;
    end else if (level > 4'd8) begin
      read_binary <= write_seen;
      running     <= 1'b0;
      valid       <= 1'b0;
    end else if (running) begin
      if (level == 4'd0) begin
        running <= 1'b0;
        valid   <= 1'b0;
      end else begin
        rx_word     <= memory[read_binary[2:0]];
        read_binary <= read_binary + 4'd1;
        valid       <= 1'b1;
      end
    end else begin
      valid <= 1'b0;
      if (level >= 4'(START_LEVEL)) running <= 1'b1;
    end
  end

endmodule
