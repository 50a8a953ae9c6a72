// Model testbench: bring-up, stuck lane and echo runs

`timescale 1ps/1fs

module tb_model;
  import aucbidi_model_pkg::*;

  localparam logic [7:0] CONTROL = 8'h00, STATUS = 8'h01, FLAGS = 8'h02, DETECT = 8'h05, CLOCK_CODE = 8'h06,
                         LANE_CODES = 8'h08, PRBS_ERRORS = 8'h10, PRBS_BITS = 8'h18, CLEAR_COUNTERS = 8'h20,
                         LANE_LATENCY = 8'h28, CALIB_CYCLES = 8'h30;
  localparam real RESET_RELEASE_PS = 200e3;
  localparam int READY_LIMIT_WORDS = 50_000;
  localparam longint PRBS_BITS_WANTED = 100_000;
  localparam int PRBS_LIMIT_WORDS = 40_000;

  logic rst_n_a = 0;
  logic rst_n_b = 0;
  logic reg_write_a = 0;
  logic reg_write_b = 0;
  logic [7:0] reg_address_a = STATUS;
  logic [7:0] reg_address_b = STATUS;
  logic [31:0] reg_write_data_a = '0;
  logic [31:0] reg_write_data_b = '0;
  logic [31:0] reg_read_data_a, reg_read_data_b;
  logic clk_word_a, clk_word_b, ready_a, ready_b, flag_a, flag_b;

  link link (.*);

  // Per-lane probes into the model
  event measure;
  real echo [2][8];
  real far_pad [2][8];
  int warnings [2][8];

  // Eye over whole PRBS7 periods, every sampling instant moved together by up to one UI each way
  localparam int EYE_SHIFTS = GRID;
  localparam int EYE_BITS = 8 * 127;
  logic eye_on = 0;
  real eye_ones [2][8][2 * EYE_SHIFTS + 1];
  real eye_zeros [2][8][2 * EYE_SHIFTS + 1];
  int eye_bits [2][8];

  for (genvar l = 0; l < 8; l++) begin : probes
    always @(measure) begin
      echo[0][l] = link.end_a.lanes[l].lane.sum.worst_echo(1'b0);
      far_pad[0][l] = link.end_a.lanes[l].lane.sum.worst_echo(1'b1);
      echo[1][l] = link.end_b.lanes[l].lane.sum.worst_echo(1'b0);
      far_pad[1][l] = link.end_b.lanes[l].lane.sum.worst_echo(1'b1);
    end
    assign warnings[0][l] = link.end_a.lanes[l].lane.level_warnings;
    assign warnings[1][l] = link.end_b.lanes[l].lane.level_warnings;

    // Eye of both ends' slicers, a word behind the decisions so that every symbol it needs is known
    int next_a = -1;
    int next_b = -1;
    always @(posedge clk_word_a) begin
      if (eye_on) begin
        next_a = eye_collect(0, l, next_a, link.end_a.lanes[l].lane.decided - 8);
        next_b = eye_collect(1, l, next_b, link.end_b.lanes[l].lane.decided - 8);
      end else begin
        next_a = -1;
        next_b = -1;
      end
    end

    // Level of far bit j at the lane's own sampling instant moved by shift grid points
    function automatic real eye_level(input int side, input int j, input int shift);
      int own_shift, far_shift;
      if (side == 0) begin
        own_shift = link.end_a.lanes[l].lane.far_offset - link.end_a.lanes[l].lane.own_offset
                    + link.end_a.lanes[l].lane.sample_offset + shift;
        far_shift = link.end_a.lanes[l].lane.sample_offset + shift;
        return link.end_a.lanes[l].lane.sum.slicer_input(j + (own_shift >>> 4), own_shift & (GRID - 1),
                                                         j + (far_shift >>> 4), far_shift & (GRID - 1));
      end
      own_shift = link.end_b.lanes[l].lane.far_offset - link.end_b.lanes[l].lane.own_offset
                  + link.end_b.lanes[l].lane.sample_offset + shift;
      far_shift = link.end_b.lanes[l].lane.sample_offset + shift;
      return link.end_b.lanes[l].lane.sum.slicer_input(j + (own_shift >>> 4), own_shift & (GRID - 1),
                                                       j + (far_shift >>> 4), far_shift & (GRID - 1));
    endfunction

    // Fold the bits from first to last into the eye; returns the next bit to take
    function automatic int eye_collect(input int side, input int lane, input int first, input int last);
      if (first < 0) return last + 1;
      for (int j = first; j <= last && eye_bits[side][lane] < EYE_BITS; j++) begin
        real symbol = side == 0 ? link.end_a.lanes[l].lane.channel.far_symbols[j & (HISTORY - 1)]
                                : link.end_b.lanes[l].lane.channel.far_symbols[j & (HISTORY - 1)];
        real sliced = side == 0 ? link.end_a.lanes[l].lane.levels[j & (DECISIONS - 1)]
                                : link.end_b.lanes[l].lane.levels[j & (DECISIONS - 1)];
        if (symbol == 0.0) continue;

        // The unshifted level must be the one the slicer took
        if (magnitude(eye_level(side, j, 0) - sliced) > 1e-9)
          $fatal(1, "tb_model: eye level of end %s lane %0d bit %0d is not the slicer's", side_name(side), lane, j);
        for (int shift = -EYE_SHIFTS; shift <= EYE_SHIFTS; shift++) begin
          real level = eye_level(side, j, shift);
          int index = shift + EYE_SHIFTS;
          if (symbol > 0.0 && level < eye_ones[side][lane][index]) eye_ones[side][lane][index] = level;
          if (symbol < 0.0 && level > eye_zeros[side][lane][index]) eye_zeros[side][lane][index] = level;
        end
        eye_bits[side][lane]++;
      end
      return last + 1;
    endfunction
  end

  // Register port, one access a word clock, with STATUS addressed in between
  task automatic write_register(input int side, input logic [7:0] address, input logic [31:0] data);
    if (side == 0) begin
      @(negedge clk_word_a);
      reg_address_a = address;
      reg_write_data_a = data;
      reg_write_a = 1;
      @(negedge clk_word_a);
      reg_write_a = 0;
      reg_address_a = STATUS;
    end else begin
      @(negedge clk_word_b);
      reg_address_b = address;
      reg_write_data_b = data;
      reg_write_b = 1;
      @(negedge clk_word_b);
      reg_write_b = 0;
      reg_address_b = STATUS;
    end
  endtask

  task automatic read_register(input int side, input logic [7:0] address, output logic [31:0] data);
    if (side == 0) begin
      @(negedge clk_word_a);
      reg_address_a = address;
      #1 data = reg_read_data_a;
      reg_address_a = STATUS;
    end else begin
      @(negedge clk_word_b);
      reg_address_b = address;
      #1 data = reg_read_data_b;
      reg_address_b = STATUS;
    end
  endtask

  function automatic string side_name(input int side);
    return side == 0 ? "a" : "b";
  endfunction

  function automatic int signed_five(input logic [4:0] value);
    return int'($signed(value));
  endfunction

  // Release both resets together and wait for both ends, counting word clocks
  task automatic bring_up(output real ready_us [2], input bit stop_on_flag = 0);
    ready_us[0] = -1.0;
    ready_us[1] = -1.0;
    #(RESET_RELEASE_PS - $realtime);
    rst_n_a = 1;
    rst_n_b = 1;
    $display("tb_model: resets released at %.1f ns", $realtime / 1e3);
    for (int word = 0; word < READY_LIMIT_WORDS && (ready_us[0] < 0 || ready_us[1] < 0); word++) begin
      @(posedge clk_word_a);
      if (ready_a && ready_us[0] < 0) ready_us[0] = ($realtime - RESET_RELEASE_PS) / 1e6;
      if (ready_b && ready_us[1] < 0) ready_us[1] = ($realtime - RESET_RELEASE_PS) / 1e6;

      // A flagged end stops once its slot steps are over
      if (stop_on_flag && flag_a && reg_address_a == STATUS && reg_read_data_a[3:0] >= 4'd11) break;
      if (word % 5000 == 4999) $display("tb_model: %0d us after reset, ready a %0d b %0d", (word + 1) / 1000, ready_a, ready_b);
    end
  endtask

  task automatic report_ready(input real ready_us [2]);
    logic [31:0] data;
    for (int side = 0; side < 2; side++) begin
      $display("ready_%s = %0d", side_name(side), ready_us[side] >= 0);
      if (ready_us[side] >= 0) $display("calibration_us_%s = %.3f", side_name(side), ready_us[side]);
      read_register(side, CALIB_CYCLES, data);
      $display("calib_cycles_%s = %0d", side_name(side), data);
    end
    if (ready_us[0] >= 0 && ready_us[1] >= 0)
      $display("calibration_us = %.3f", ready_us[0] > ready_us[1] ? ready_us[0] : ready_us[1]);
  endtask

  task automatic report_codes();
    logic [31:0] data;
    for (int side = 0; side < 2; side++) begin
      string name = side_name(side);
      read_register(side, STATUS, data);
      $display("status_%s = 0x%08h", name, data);
      read_register(side, FLAGS, data);
      $display("flags_%s = 0x%08h", name, data);
      read_register(side, CLOCK_CODE, data);
      $display("clock_code_%s = %0d", name, data[4:0]);
      read_register(side, DETECT, data);
      $display("trim_d_%s = %0d", name, trim_value(data[5:0]));
      $display("detector_zero_%s = %0d", name, trim_value(data[13:8]));
      for (int l = 0; l < 8; l++) begin
        read_register(side, LANE_CODES + 8'(l), data);
        $display("code_%s%0d = %0d", name, l, data[4:0]);
        $display("tap_code_%s%0d = %0d", name, l, signed_five(data[12:8]));
        $display("trim_a_%s%0d = %0d", name, l, trim_value(data[21:16]));
        $display("trim_b_%s%0d = %0d", name, l, trim_value(data[29:24]));
        read_register(side, LANE_LATENCY + 8'(l), data);
        $display("latency_%s%0d = %0d", name, l, data);
      end
    end
  endtask

  // Eye heights against the shift, one line a lane; end B's slicers hold the direction a to b
  task automatic report_eyes();
    real worst [2];
    for (int side = 0; side < 2; side++) begin
      worst[side] = 1e9;
      for (int l = 0; l < 8; l++) begin
        string row = "";
        if (eye_bits[side][l] < EYE_BITS)
          $fatal(1, "tb_model: lane %0d of end %s took %0d eye bits, fewer than %0d", l, side_name(side),
                 eye_bits[side][l], EYE_BITS);
        for (int shift = 0; shift <= 2 * EYE_SHIFTS; shift++)
          row = {row, $sformatf(" %.4f", (eye_ones[side][l][shift] - eye_zeros[side][l][shift]) * 1e3)};
        $display("eye %s %0d:%s", side == 1 ? "ab" : "ba", l, row);
        if (eye_ones[side][l][EYE_SHIFTS] - eye_zeros[side][l][EYE_SHIFTS] < worst[side])
          worst[side] = eye_ones[side][l][EYE_SHIFTS] - eye_zeros[side][l][EYE_SHIFTS];
      end
    end
    $display("eye_shift_ps = %.5f", STEP_PS);
    $display("eye_bits = %0d", EYE_BITS);
    $display("eye_height_mv_ab = %.4f", worst[1] * 1e3);
    $display("eye_height_mv_ba = %.4f", worst[0] * 1e3);
  endtask

  task automatic report_warnings();
    int total = 0;
    foreach (warnings[side, l]) total += warnings[side][l];
    $display("level_warnings = %0d", total);
  endtask

  // Both ends from reset to ready, then PRBS7 both ways at once
  task automatic bringup_prbs();
    real ready_us [2];
    logic [31:0] data;
    longint errors [2];
    longint bits [2];
    longint lane_bits_min;
    bring_up(ready_us);
    report_ready(ready_us);
    report_codes();
    // A link that never trains is a result, not a crash, so it prints the time waited
    if (ready_us[0] < 0 || ready_us[1] < 0) begin
      $display("tb_model: an end did not reach ready within %0d us", READY_LIMIT_WORDS / 1000);
      $display("calibration_us = %.3f", READY_LIMIT_WORDS / 1000.0);
      $finish;
    end

    // Switch both ends to PRBS7, let the checkers lock, then count from zero
    for (int side = 0; side < 2; side++) begin
      read_register(side, CONTROL, data);
      write_register(side, CONTROL, data | 32'h10);
    end
    repeat (1000) @(posedge clk_word_a);
    for (int side = 0; side < 2; side++) write_register(side, CLEAR_COUNTERS, 32'h1);
    $display("tb_model: PRBS7 on both ends, full duplex");

    // Take the eye over the first PRBS7 periods of the count
    foreach (eye_ones[side, l, shift]) begin
      eye_ones[side][l][shift] = 1e9;
      eye_zeros[side][l][shift] = -1e9;
    end
    foreach (eye_bits[side, l]) eye_bits[side][l] = 0;
    eye_on = 1;
    for (int word = 0; word < PRBS_LIMIT_WORDS; word += 1000) begin
      lane_bits_min = 64'h7FFF_FFFF;
      for (int side = 0; side < 2; side++)
        for (int l = 0; l < 8; l++) begin
          read_register(side, PRBS_BITS + 8'(l), data);
          if (longint'(data) < lane_bits_min) lane_bits_min = longint'(data);
        end
      if (lane_bits_min >= PRBS_BITS_WANTED) break;
      repeat (1000) @(posedge clk_word_a);
    end

    // Counters at end b hold the direction a to b
    for (int side = 0; side < 2; side++) begin
      errors[side] = 0;
      bits[side] = 0;
      for (int l = 0; l < 8; l++) begin
        read_register(side, PRBS_ERRORS + 8'(l), data);
        $display("bit_errors_%s%0d = %0d", side_name(side), l, data);
        errors[side] += longint'(data);
        read_register(side, PRBS_BITS + 8'(l), data);
        $display("bits_%s%0d = %0d", side_name(side), l, data);
        bits[side] += longint'(data);
      end
    end
    $display("bit_errors_ab = %0d", errors[1]);
    $display("bits_ab = %0d", bits[1]);
    $display("bit_errors_ba = %0d", errors[0]);
    $display("bits_ba = %0d", bits[0]);
    $display("bits_lane_min = %0d", lane_bits_min);
    $display("bit_errors = %0d", errors[0] + errors[1]);
    $display("bits_each_way = %0d", bits[0] < bits[1] ? bits[0] : bits[1]);
    eye_on = 0;
    report_eyes();
    report_warnings();
    if (lane_bits_min < PRBS_BITS_WANTED)
      $fatal(1, "tb_model: a lane counted %0d bits, fewer than %0d", lane_bits_min, PRBS_BITS_WANTED);
  endtask

  // End a with one slicer far beyond its trim range
  task automatic stuck();
    real ready_us [2];
    logic [31:0] status, flags;
    int lane;
    int others = 0;
    if (!$value$plusargs("stuck_a=%d", lane)) $fatal(1, "tb_model: the stuck run needs +stuck_a=LANE");
    bring_up(ready_us, 1);
    report_ready(ready_us);
    read_register(0, STATUS, status);
    read_register(0, FLAGS, flags);
    for (int l = 0; l < 8; l++) if (l != lane && status[8 + l]) others++;
    $display("stuck_lane = %0d", lane);
    $display("status_a = 0x%08h", status);
    $display("flags_a = 0x%08h", flags);
    $display("flag_a = %0d", flag_a);
    $display("stuck_lane_flag = %0d", status[8 + lane]);
    $display("offset_timeout = %0d", flags[1]);
    $display("other_lane_flags = %0d", others);
    $display("stuck_flagged = %0d", status[8 + lane] && flags[1]);
    report_warnings();
  endtask

  // Own-data echo at the codes found, every phase, far end silent
  task automatic echo_run();
    real ready_us [2];
    real worst [2];
    real late [2];
    bring_up(ready_us);
    report_ready(ready_us);
    report_codes();
    -> measure;
    #1;
    $display("tap_enabled = %0d", !$test$plusargs("no_tap"));
    for (int side = 0; side < 2; side++) begin
      worst[side] = 0.0;
      late[side] = 0.0;
      for (int l = 0; l < 8; l++) begin
        $display("echo_mv_%s%0d = %.3f", side_name(side), l, echo[side][l] * 1e3);
        $display("echo_far_pad_mv_%s%0d = %.3f", side_name(side), l, far_pad[side][l] * 1e3);
        if (echo[side][l] > worst[side]) worst[side] = echo[side][l];
        if (far_pad[side][l] > late[side]) late[side] = far_pad[side][l];
      end
      $display("echo_worst_mv_%s = %.3f", side_name(side), worst[side] * 1e3);
      $display("echo_far_pad_mv_%s = %.3f", side_name(side), late[side] * 1e3);
    end
    $display("echo_worst_mv = %.3f", (worst[0] > worst[1] ? worst[0] : worst[1]) * 1e3);
    $display("echo_far_pad_mv = %.3f", (late[0] > late[1] ? late[0] : late[1]) * 1e3);
    report_warnings();
  endtask

  initial begin
    string run;
    if (!$value$plusargs("run=%s", run)) $fatal(1, "tb_model: +run=bringup_prbs, stuck or echo is required");
    $display("tb_model: run %s", run);
    case (run)
      "bringup_prbs": bringup_prbs();
      "stuck": stuck();
      "echo": echo_run();
      default: $fatal(1, "tb_model: unknown run %s (bringup_prbs, stuck, echo)", run);
    endcase
    $display("sim_us = %.3f", $realtime / 1e6);
    $finish;
  end

endmodule
