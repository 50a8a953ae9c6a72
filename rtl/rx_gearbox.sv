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

  // The clocks are mesochronous. The read side sees the write pointer two or
  // three words late through its synchroniser, starts at a level of 1 and
  // then reads one word a cycle, so the level it sees stays between 1 and 3.
  // The write in progress is then at most five words ahead of the entry being
  // read, and six entries keep it off that entry. The pointers count twelve
  // words, twice the depth, so that an overrun is told from an empty FIFO.
  localparam int DEPTH = 6;
  localparam int COUNT = 2 * DEPTH;

  // The middle twelve codes of the 4-bit reflected Gray code (2 to 13) form a
  // cycle in which every step changes one bit. They are inverted against the
  // code of count 0, so that the synchroniser's reset value reads as count 0.
  localparam logic [3:0] GRAY_ZERO = 4'b0011;

  function automatic logic [3:0] to_gray(input logic [3:0] count);
    logic [3:0] offset_count;
    offset_count = count + 4'd2;
    return offset_count ^ (offset_count >> 1) ^ GRAY_ZERO;
  endfunction

  function automatic logic [3:0] from_gray(input logic [3:0] gray);
    logic [3:0] offset_count;
    for (int bit_index = 0; bit_index < 4; bit_index++) offset_count[bit_index] = ^((gray ^ GRAY_ZERO) >> bit_index);
    return offset_count - 4'd2;
  endfunction

  function automatic logic [3:0] next_count(input logic [3:0] count);
    return (count == 4'(COUNT - 1)) ? 4'd0 : count + 4'd1;
  endfunction

  function automatic logic [2:0] slot_of(input logic [3:0] count);
    return (count >= 4'(DEPTH)) ? 3'(count - 4'(DEPTH)) : 3'(count);
  endfunction

  logic [7:0][7:0] memory_first [DEPTH];
  logic [7:0][7:0] memory_second [DEPTH];
  logic            second_half;
  logic [3:0]      write_count;
  logic [3:0]      write_gray;
  logic [2:0]      write_slot;

  // pair the bytes into words, so the pointer moves once a word cycle
  assign write_slot = slot_of(write_count);

  always_ff @(posedge clk_rx or negedge rst_rx_n) begin
    if (!rst_rx_n) begin
      second_half <= 1'b0;
      write_count <= '0;
      write_gray  <= '0;
    end else begin
      second_half <= ~second_half;
      if (second_half) begin
        write_count <= next_count(write_count);
        write_gray  <= to_gray(next_count(write_count));
      end
    end
  end

  always_ff @(posedge clk_rx) begin
    if (!second_half) memory_first[write_slot] <= rx_d;
    else              memory_second[write_slot] <= rx_d;
  end

  // read side
  logic [3:0] write_gray_seen;
  logic [3:0] write_seen;
  logic [3:0] read_count;
  logic [2:0] read_slot;
  logic [4:0] difference;
  logic [3:0] level;
  logic       running;

  sync_bits #(.WIDTH(4)) write_pointer_sync (
    .clk(clk_word), .rst_n(rst_word_n), .d(write_gray), .q(write_gray_seen)
  );

  assign write_seen = from_gray(write_gray_seen);
  assign read_slot  = slot_of(read_count);
  assign difference = {1'b0, write_seen} - {1'b0, read_count};
  assign level      = difference[4] ? 4'(difference + 5'(COUNT)) : difference[3:0];

  // Read one word a cycle from the cycle after the level has reached 1. The
  // level then stays put until clk_rx stops, and the read side waits for it
  // again without any reset.
  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) begin
      read_count <= '0;
      running    <= 1'b0;
      valid      <= 1'b0;
      rx_word    <= '0;
    end else if (level > 4'(DEPTH)) begin
      read_count <= write_seen;
      running    <= 1'b0;
      valid      <= 1'b0;
    end else if (running) begin
      if (level == 4'd0) begin
        running <= 1'b0;
        valid   <= 1'b0;
      end else begin
        for (int lane = 0; lane < 8; lane++)
          rx_word[lane] <= {memory_first[read_slot][lane], memory_second[read_slot][lane]};
        read_count <= next_count(read_count);
        valid      <= 1'b1;
      end
    end else begin
      valid <= 1'b0;
      if (level != 4'd0) running <= 1'b1;
    end
  end

endmodule
