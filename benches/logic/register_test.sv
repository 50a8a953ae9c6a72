// Register block test

`timescale 1ps/1ps

module register_test;

  logic             clk_word = 1'b0;
  logic             clk_ser = 1'b0;
  logic             clk_rx = 1'b0;
  logic             rst_n = 1'b0;
  logic             role_strap = 1'b0;
  logic             reg_write = 1'b0;
  logic [7:0]       reg_address = 8'h00;
  logic [31:0]      reg_write_data = 32'h0;
  logic [31:0]      reg_read_data;
  logic [7:0][15:0] tx_data = '0;
  logic [7:0][15:0] rx_data;
  logic [7:0][7:0]  tx_d;
  logic [7:0][7:0]  rx_d = '0;
  logic [7:0]       lane_en, lane_mute, lane_rmute;
  logic [2:0]       cm_code;
  logic [7:0][4:0]  code, tap_code;
  logic [7:0][5:0]  trim_a, trim_b;
  logic             clock_en, clock_mute, clock_rmute;
  logic [4:0]       clock_code;
  logic             clock_short;
  logic             det = 1'b0;
  logic [1:0]       det_phase;
  logic [5:0]       trim_d;
  logic             ready, flag;

  always #250 clk_ser = ~clk_ser;
  always @(posedge clk_ser) clk_word <= ~clk_word;
  always #250 clk_rx = ~clk_rx;

  aucbidi_logic logic_under_test (.*);

  task automatic write_register(input logic [7:0] address, input logic [31:0] data);
    @(negedge clk_word);
    reg_address    = address;
    reg_write_data = data;
    reg_write      = 1'b1;
    @(negedge clk_word);
    reg_write = 1'b0;
  endtask

  task automatic read_register(input string label, input logic [7:0] address);
    reg_address = address;
    #1;
    $display("%s %02x %08x", label, address, reg_read_data);
  endtask

  initial begin
    void'($value$plusargs("strap=%d", role_strap));
    repeat (10) @(posedge clk_word);

    // reset values of every address
    for (int address = 0; address < 64; address++) read_register("reset", 8'(address));
    $display("pins lane_en %02x lane_mute %02x lane_rmute %02x cm_code %0d clock en %b mute %b rmute %b short %b",
             lane_en, lane_mute, lane_rmute, cm_code, clock_en, clock_mute, clock_rmute, clock_short);

    // writes and read-back, sequencer held by start = 0
    @(negedge clk_word);
    rst_n = 1'b1;
    repeat (4) @(negedge clk_word);
    write_register(8'h00, 32'h0000_0044 ^ {29'd0, role_strap, 2'd0});
    write_register(8'h04, 32'h0000_0002);
    write_register(8'h0B, 32'h2A15_0C07);
    write_register(8'h03, 32'h0000_0007);
    repeat (3) @(negedge clk_word);
    read_register("written", 8'h00);
    read_register("written", 8'h04);
    read_register("written", 8'h0B);
    $display("pins lane3 code %0d tap %0d trim_a %02x trim_b %02x cm_code %0d", code[3], tap_code[3], trim_a[3], trim_b[3], cm_code);

    // restart clears itself
    write_register(8'h00, 32'h0000_0068);
    read_register("restart", 8'h00);
    repeat (20) @(negedge clk_word);
    read_register("started", 8'h01);
    $finish;
  end

endmodule
