// Reset test of the link logic

`timescale 1ps/1ps

module reset_test;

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

  // clocks: word and serialiser from one source, receive clock at another phase
  always #250 clk_ser = ~clk_ser;
  always @(posedge clk_ser) clk_word <= ~clk_word;
  initial begin
    #130;
    forever #250 clk_rx = ~clk_rx;
  end

  aucbidi_logic logic_under_test (.*);

  int unknowns = 0;

  // count the bits that are neither 0 nor 1
  task automatic check(input string name, input logic [1023:0] value, input int width);
    for (int index = 0; index < width; index++) begin
      if (value[index] !== 1'b0 && value[index] !== 1'b1) begin
        if (unknowns < 20) $display("unknown: %s[%0d] = %b", name, index, value[index]);
        unknowns++;
      end
    end
  endtask

  task automatic check_outputs(input string phase);
    int previous = unknowns;
    check("rx_data", rx_data, $bits(rx_data));
    check("tx_d", tx_d, $bits(tx_d));
    check("lane_en", lane_en, $bits(lane_en));
    check("lane_mute", lane_mute, $bits(lane_mute));
    check("lane_rmute", lane_rmute, $bits(lane_rmute));
    check("cm_code", cm_code, $bits(cm_code));
    check("code", code, $bits(code));
    check("tap_code", tap_code, $bits(tap_code));
    check("trim_a", trim_a, $bits(trim_a));
    check("trim_b", trim_b, $bits(trim_b));
    check("clock_en", clock_en, 1);
    check("clock_mute", clock_mute, 1);
    check("clock_rmute", clock_rmute, 1);
    check("clock_code", clock_code, $bits(clock_code));
    check("clock_short", clock_short, 1);
    check("det_phase", det_phase, $bits(det_phase));
    check("trim_d", trim_d, $bits(trim_d));
    check("ready", ready, 1);
    check("flag", flag, 1);

    // every register address through the read port
    for (int address = 0; address < 256; address++) begin
      reg_address = 8'(address);
      #1;
      check($sformatf("reg_read_data@%02x", address), reg_read_data, 32);
    end
    reg_address = 8'h00;
    $display("%s: %0d unknown output bits", phase, unknowns - previous);
  endtask

  initial begin
    // hold reset with every clock running
    repeat (20) @(posedge clk_word);
    #100;
    check_outputs("in reset");
    if (clock_en !== 1'b1 || clock_mute !== 1'b1 || clock_rmute !== 1'b0)
      $display("clock lane reset values: en %b mute %b rmute %b", clock_en, clock_mute, clock_rmute);

    // release and run a little
    @(negedge clk_word);
    rst_n = 1'b1;
    repeat (200) @(posedge clk_word);
    #100;
    check_outputs("after release");

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
