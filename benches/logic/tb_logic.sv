// Logic bench around the two-end model

`timescale 1ps/1fs

`define END_A link.end_a.logic_core
`define END_B link.end_b.logic_core

module tb_logic;

  localparam logic [7:0] CONTROL = 8'h00, STATUS = 8'h01, FLAGS = 8'h02, OVERRIDE = 8'h03, DETECT = 8'h05,
                         CLOCK_CODE = 8'h06,
                         LANE_CODES = 8'h08, PRBS_ERRORS = 8'h10, PRBS_BITS = 8'h18, CLEAR_COUNTERS = 8'h20,
                         LANE_LATENCY = 8'h28, CALIB_CYCLES = 8'h30;
  localparam real US = 1e6;
  localparam real RESET_RELEASE = 0.1 * US;
  localparam real READY_WITHIN = 10.0 * US;
  localparam int  CALIBRATION_LIMIT = 10_000;

  // states of STATUS[3:0]
  localparam int CLOCK_DETECT = 3, ROLE_CONFIRM = 4, OTHER_SLOT = 5, OFFSET = 6, TAP = 10, SLOTS_END = 11, READY = 12,
                 POWER_DOWN = 13;

  logic        rst_n_a = 1'b0;
  logic        rst_n_b = 1'b0;
  logic        reg_write_a = 1'b0;
  logic        reg_write_b = 1'b0;
  logic [7:0]  reg_address_a = STATUS;
  logic [7:0]  reg_address_b = STATUS;
  logic [31:0] reg_write_data_a = '0;
  logic [31:0] reg_write_data_b = '0;
  logic [31:0] reg_read_data_a, reg_read_data_b;
  logic        clk_word_a, clk_word_b, ready_a, ready_b, flag_a, flag_b;

  link link (.*);

  string case_name;
  int    failures = 0;
  string first_reason = "";

  task automatic check(input bit condition, input string reason);
    if (!condition) begin
      if (failures == 0) first_reason = reason;
      failures++;
      $display("  check failed at %.2f us: %s", $realtime / US, reason);
    end
  endtask

  function automatic string side_name(input int side);
    return side == 0 ? "a" : "b";
  endfunction

  function automatic int trim_value(input logic [5:0] trim);
    return trim[5] ? int'(trim[4:0]) : -int'(trim[4:0]);
  endfunction

  // register port of either end, STATUS addressed in between
  task automatic write_register(input int side, input logic [7:0] address, input logic [31:0] data);
    if (side == 0) begin
      @(negedge clk_word_a);
      reg_address_a    = address;
      reg_write_data_a = data;
      reg_write_a      = 1'b1;
      @(negedge clk_word_a);
      reg_write_a   = 1'b0;
      reg_address_a = STATUS;
    end else begin
      @(negedge clk_word_b);
      reg_address_b    = address;
      reg_write_data_b = data;
      reg_write_b      = 1'b1;
      @(negedge clk_word_b);
      reg_write_b   = 1'b0;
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

  task automatic wait_us(input real microseconds);
    #(microseconds * US);
  endtask

  // states, pins and flags seen by the bench
  logic [3:0] state [2];
  logic [7:0] lane_mute [2];
  logic [7:0] lane_en [2];
  logic       clock_en [2];
  logic       clock_mute [2];
  int         highest_state [2] = '{0, 0};
  int         slot_violations = 0;
  int         clock_lane_drops = 0;
  real        first_offset [2] = '{-1.0, -1.0};

  assign state[0]      = `END_A.state;
  assign state[1]      = `END_B.state;
  assign lane_mute[0]  = `END_A.lane_mute;
  assign lane_mute[1]  = `END_B.lane_mute;
  assign lane_en[0]    = `END_A.lane_en;
  assign lane_en[1]    = `END_B.lane_en;
  assign clock_en[0]   = `END_A.clock_en;
  assign clock_en[1]   = `END_B.clock_en;
  assign clock_mute[0] = `END_A.clock_mute;
  assign clock_mute[1] = `END_B.clock_mute;

  // An end that calibrates needs the other end's data muted, and the clock
  // lane stays biased in every state.
  always @(posedge clk_word_a) begin
    for (int side = 0; side < 2; side++) begin
      if (int'(state[side]) > highest_state[side] && state[side] != POWER_DOWN) highest_state[side] = int'(state[side]);
      if (state[side] == OFFSET && first_offset[side] < 0) first_offset[side] = $realtime;
      if (state[side] >= OFFSET && state[side] <= TAP && lane_mute[1 - side] != 8'hFF) slot_violations++;
      if (clock_en[side] !== 1'b1) clock_lane_drops++;
    end
  end

  // Cycles in which the ends disagree on the slots: one end calibrates in its
  // own slot while the other has not started the slots, or one end is in role
  // confirm while the other is in the slots. Bring-up leaves a few cycles of
  // each, because role B starts its slots on the marker's end, so the cases
  // allow up to SLOT_SKEW.
  localparam int SLOT_SKEW = 20;
  int  slot_disagreements = 0;
  bit  counting_disagreements = 1'b1;

  always @(posedge clk_word_a) begin
    for (int side = 0; side < 2; side++) begin
      if (counting_disagreements && ((state[side] >= OFFSET && state[side] <= TAP && state[1 - side] <= ROLE_CONFIRM)
          || (state[side] == ROLE_CONFIRM && state[1 - side] >= OFFSET && state[1 - side] <= SLOTS_END)))
        slot_disagreements++;
    end
  end

  // Detector samples of either end forced by a case: 2'b00 drops the far
  // clock, 2'b11 adds one, and a mask drops it at every phase but one.
  bit drop_det [2] = '{1'b0, 1'b0};
  bit lift_det [2] = '{1'b0, 1'b0};
  bit mask_det [2] = '{1'b0, 1'b0};
  logic [1:0] mask_phase [2];
  logic [1:0] det_phase [2];

  assign det_phase[0] = `END_A.det_phase;
  assign det_phase[1] = `END_B.det_phase;

  always @(negedge clk_word_a) begin
    if (drop_det[0] || (mask_det[0] && det_phase[0] != mask_phase[0])) force `END_A.det_samples = 2'b00;
    else if (lift_det[0]) force `END_A.det_samples = 2'b11;
    else release `END_A.det_samples;
  end

  always @(negedge clk_word_b) begin
    if (drop_det[1] || (mask_det[1] && det_phase[1] != mask_phase[1])) force `END_B.det_samples = 2'b00;
    else if (lift_det[1]) force `END_B.det_samples = 2'b11;
    else release `END_B.det_samples;
  end

  task automatic wait_cycles(input int side, input int cycles);
    repeat (cycles) begin
      if (side == 0) @(negedge clk_word_a);
      else @(negedge clk_word_b);
    end
  endtask

  task automatic wait_state(input int side, input int wanted, input real limit, output bit reached);
    reached = 1'b0;
    while ($realtime < limit) begin
      @(posedge clk_word_a);
      if (state[side] == wanted) begin
        reached = 1'b1;
        break;
      end
    end
  endtask

  // state changes, printed with +verbose
  bit       verbose = 1'b0;
  logic [3:0] last_state [2] = '{4'd0, 4'd0};

  initial verbose = $test$plusargs("verbose");

  always @(posedge clk_word_a) begin
    for (int side = 0; side < 2; side++) begin
      if (verbose && state[side] !== last_state[side])
        $display("    %.3f us: end %s state %0d", $realtime / US, side_name(side), state[side]);
      last_state[side] = state[side];
    end
  end

  // wait for both ends, or one, up to a time
  task automatic wait_ready(input bit need_a, input bit need_b, input real limit, output bit reached);
    reached = 1'b0;
    while ($realtime < limit) begin
      @(posedge clk_word_a);
      if ((ready_a || !need_a) && (ready_b || !need_b)) begin
        reached = 1'b1;
        break;
      end
    end
  endtask

  task automatic release_resets(input real late_b);
    wait_us(RESET_RELEASE / US);
    rst_n_a = 1'b1;
    if (late_b == 0.0) rst_n_b = 1'b1;
    else fork
      begin
        #(late_b);
        rst_n_b = 1'b1;
      end
    join_none
  endtask

  // flags, codes and ranges of one end
  typedef struct {
    logic [31:0] lanes [8];
    logic [31:0] detect;
    logic [31:0] clock_code;
    logic [31:0] flags;
    logic [31:0] status;
    logic [31:0] latency [8];
    logic [31:0] calibration;
  } snapshot_t;

  task automatic take_snapshot(input int side, output snapshot_t snapshot);
    read_register(side, FLAGS, snapshot.flags);
    read_register(side, STATUS, snapshot.status);
    read_register(side, DETECT, snapshot.detect);
    read_register(side, CLOCK_CODE, snapshot.clock_code);
    read_register(side, CALIB_CYCLES, snapshot.calibration);
    for (int lane = 0; lane < 8; lane++) begin
      read_register(side, LANE_CODES + 8'(lane), snapshot.lanes[lane]);
      read_register(side, LANE_LATENCY + 8'(lane), snapshot.latency[lane]);
    end
  endtask

  task automatic print_snapshot(input int side, input snapshot_t snapshot);
    string line;
    $display("  end %s: status %08h flags %02h calib_cycles %0d trim_d %0d detector_zero %0d clock_code %0d",
             side_name(side), snapshot.status, snapshot.flags, snapshot.calibration,
             trim_value(snapshot.detect[5:0]), trim_value(snapshot.detect[13:8]), snapshot.clock_code[4:0]);
    line = "   code/tap/trim_a/trim_b/latency:";
    for (int lane = 0; lane < 8; lane++)
      line = {line, $sformatf(" %0d/%0d/%0d/%0d/%0d", snapshot.lanes[lane][4:0], $signed(snapshot.lanes[lane][12:8]),
                              trim_value(snapshot.lanes[lane][21:16]), trim_value(snapshot.lanes[lane][29:24]),
                              snapshot.latency[lane])};
    $display("%s", line);
  endtask

  task automatic check_calibrated(input int side, input snapshot_t snapshot);
    string name = side_name(side);
    check(snapshot.status[3:0] == READY, $sformatf("end %s not ready (state %0d)", name, snapshot.status[3:0]));
    check(snapshot.flags == 0 && snapshot.status[15:7] == 0,
          $sformatf("end %s flags %02h, lane flags %02h", name, snapshot.flags, snapshot.status[15:8]));
    check(snapshot.status[5] == 0, $sformatf("end %s shows far_absent while ready", name));
    check(snapshot.clock_code[4:0] != 0 && snapshot.clock_code[4:0] != 31,
          $sformatf("end %s clock code %0d at a rail", name, snapshot.clock_code[4:0]));
    check(trim_value(snapshot.detect[5:0]) > -31 && trim_value(snapshot.detect[5:0]) < 31,
          $sformatf("end %s detector trim %0d at a rail", name, trim_value(snapshot.detect[5:0])));
    for (int lane = 0; lane < 8; lane++) begin
      int code = snapshot.lanes[lane][4:0];
      int tap = $signed(snapshot.lanes[lane][12:8]);
      int trim_a = trim_value(snapshot.lanes[lane][21:16]);
      int trim_b = trim_value(snapshot.lanes[lane][29:24]);
      check(code > 0 && code < 31, $sformatf("end %s lane %0d replica code %0d at a rail", name, lane, code));
      check(tap > -16 && tap < 15, $sformatf("end %s lane %0d tap code %0d at a rail", name, lane, tap));
      check(trim_a > -31 && trim_a < 31 && trim_b > -31 && trim_b < 31,
            $sformatf("end %s lane %0d trims %0d and %0d at a rail", name, lane, trim_a, trim_b));
      // a lane that samples near its own edge may see the run one bit later
      check(((snapshot.latency[lane] - snapshot.latency[0] + 1) & 31) <= 2,
            $sformatf("end %s lane %0d latency %0d, lane 0 has %0d", name, lane, snapshot.latency[lane],
                      snapshot.latency[0]));
    end
  endtask

  // both ends ready by the limit, with clean flags and codes inside their ranges
  task automatic expect_link_up(input real limit, input string step);
    bit reached;
    snapshot_t snapshot [2];
    wait_ready(1'b1, 1'b1, limit, reached);
    check(reached, $sformatf("%s: both ends not ready by %.1f us (a %0d, b %0d)", step, limit / US, ready_a, ready_b));
    for (int side = 0; side < 2; side++) begin
      take_snapshot(side, snapshot[side]);
      print_snapshot(side, snapshot[side]);
      check_calibrated(side, snapshot[side]);
    end
    $display("  %s: link up at %.2f us", step, $realtime / US);
  endtask

  task automatic expect_calibration_time();
    logic [31:0] cycles;
    for (int side = 0; side < 2; side++) begin
      read_register(side, CALIB_CYCLES, cycles);
      check(cycles <= CALIBRATION_LIMIT, $sformatf("end %s took %0d word cycles to ready", side_name(side), cycles));
    end
  endtask

  // PRBS7 on every lane, then errors and bits per direction
  task automatic expect_prbs(input bit a_to_b, input bit b_to_a, input real microseconds);
    logic [31:0] control, errors, bits;
    longint total_errors [2] = '{0, 0};
    longint fewest_bits [2] = '{64'h7FFF_FFFF, 64'h7FFF_FFFF};
    longint wanted = longint'(microseconds * 16_000.0 * 0.9);
    for (int side = 0; side < 2; side++) begin
      read_register(side, CONTROL, control);
      write_register(side, CONTROL, control | 32'h10);
    end
    wait_us(0.5);
    for (int side = 0; side < 2; side++) write_register(side, CLEAR_COUNTERS, 32'h1);
    wait_us(microseconds);
    for (int side = 0; side < 2; side++) begin
      for (int lane = 0; lane < 8; lane++) begin
        read_register(side, PRBS_ERRORS + 8'(lane), errors);
        read_register(side, PRBS_BITS + 8'(lane), bits);
        total_errors[side] += longint'(errors);
        if (longint'(bits) < fewest_bits[side]) fewest_bits[side] = longint'(bits);
      end
    end
    for (int side = 0; side < 2; side++) begin
      read_register(side, CONTROL, control);
      write_register(side, CONTROL, control & ~32'h10);
    end
    $display("  prbs: a to b %0d errors, fewest bits a lane %0d; b to a %0d errors, fewest bits a lane %0d",
             total_errors[1], fewest_bits[1], total_errors[0], fewest_bits[0]);
    if (a_to_b) check(total_errors[1] == 0 && fewest_bits[1] >= wanted,
                      $sformatf("prbs a to b: %0d errors, %0d bits a lane", total_errors[1], fewest_bits[1]));
    if (b_to_a) check(total_errors[0] == 0 && fewest_bits[0] >= wanted,
                      $sformatf("prbs b to a: %0d errors, %0d bits a lane", total_errors[0], fewest_bits[0]));
  endtask

  function automatic logic [31:0] control_word(input int mode, input int role, input bit restart);
    return 32'h48 | 32'(mode) | (32'(role) << 2) | (32'(restart) << 5);
  endfunction

  task automatic set_modes(input int mode_a, input int mode_b);
    fork
      write_register(0, CONTROL, control_word(mode_a, 0, 1'b0));
      write_register(1, CONTROL, control_word(mode_b, 1, 1'b0));
    join
  endtask

  task automatic expect_global_checks();
    check(slot_violations == 0, $sformatf("an end sent data while the other calibrated (%0d word cycles)", slot_violations));
    check(clock_lane_drops == 0, "a clock lane lost its bias");
  endtask

  // Cases

  task automatic bring_up();
    release_resets(0.0);
    expect_link_up(RESET_RELEASE + READY_WITHIN, "bring-up");
    expect_calibration_time();
    expect_prbs(1'b1, 1'b1, 3.0);
    check(first_offset[0] >= 0 && first_offset[0] < first_offset[1], "end a (role A) did not calibrate first");
  endtask

  task automatic roles_swapped();
    release_resets(0.0);
    wait_us(0.05);
    fork
      write_register(0, CONTROL, control_word(0, 1, 1'b1));
      write_register(1, CONTROL, control_word(0, 0, 1'b1));
    join
    first_offset = '{-1.0, -1.0};
    expect_link_up(RESET_RELEASE + READY_WITHIN + 0.1 * US, "swapped roles");
    check(first_offset[1] >= 0 && first_offset[1] < first_offset[0], "end b (now role A) did not calibrate first");
    expect_prbs(1'b1, 1'b1, 2.0);
  endtask

  // Both ends strapped to one role never go ready. Two role B ends stay muted
  // and show far_absent. Two role A ends that call and listen in step show
  // far_absent. Two role A ends apart hear each other, find a clock in their
  // markers and flag, or show far_absent.
  task automatic same_roles(input int role, input real apart);
    logic [31:0] flags [2];
    logic [31:0] status [2];
    release_resets(0.0);
    wait_us(0.05);
    fork
      write_register(0, CONTROL, control_word(0, role, 1'b1));
      begin
        if (apart > 0.0) #(apart * US);
        write_register(1, CONTROL, control_word(0, role, 1'b1));
      end
    join
    repeat (10) begin
      logic [31:0] status [2];
      wait_us(2.0);
      read_register(0, STATUS, status[0]);
      read_register(1, STATUS, status[1]);
      $display("  %5.1f us: state a %0d b %0d", $realtime / US, status[0][3:0], status[1][3:0]);
    end
    read_register(0, FLAGS, flags[0]);
    read_register(1, FLAGS, flags[1]);
    $display("  after 20 us: flags a %02h b %02h, ready a %0d b %0d", flags[0][7:0], flags[1][7:0], ready_a, ready_b);
    read_register(0, STATUS, status[0]);
    read_register(1, STATUS, status[1]);
    check(!ready_a && !ready_b, "an end went ready with both ends in one role");
    for (int side = 0; side < 2; side++) begin
      if (role == 1)
        check(status[side][5] && !flags[side][7] && highest_state[side] <= CLOCK_DETECT,
              $sformatf("role B end %s: far_absent %0d flag %0d highest state %0d", side_name(side),
                        status[side][5], flags[side][7], highest_state[side]));
      else
        check(status[side][5] || flags[side] != 0,
              $sformatf("role A end %s shows neither far_absent nor a flag", side_name(side)));
    end
  endtask

  task automatic late_reset(input real late);
    logic [31:0] status;
    release_resets(late * US);
    if (late > 5.0) begin
      wait_us(late - 1.0);
      read_register(0, STATUS, status);
      check(status[3:0] == CLOCK_DETECT && status[5] && !status[7],
            $sformatf("end a waiting: state %0d far_absent %0d flag %0d", status[3:0], status[5], status[7]));
    end
    expect_link_up(RESET_RELEASE + (late * US) + READY_WITHIN, $sformatf("end b %.0f us late", late));
    expect_prbs(1'b1, 1'b1, 1.0);
  endtask

  task automatic held_in_reset();
    logic [31:0] status;
    wait_us(RESET_RELEASE / US);
    rst_n_a = 1'b1;
    wait_us(30.0);
    read_register(0, STATUS, status);
    $display("  end a after 30 us: state %0d far_absent %0d clock_present %0d flag %0d, highest state %0d",
             status[3:0], status[5], status[6], status[7], highest_state[0]);
    check(!ready_a && !flag_a, "end a went ready or flagged");
    check(status[5] == 1'b1, "end a does not show far_absent");
    check(highest_state[0] <= CLOCK_DETECT, $sformatf("end a accepted a clock (state %0d)", highest_state[0]));
  endtask

  task automatic restart_while_ready();
    release_resets(0.0);
    expect_link_up(RESET_RELEASE + READY_WITHIN, "bring-up");
    write_register(1, CONTROL, control_word(0, 1, 1'b1));
    wait_us(0.2);
    check(!ready_a, "end a stayed ready while end b restarted");
    expect_link_up($realtime + READY_WITHIN, "after end b restarted");
    write_register(0, CONTROL, control_word(0, 0, 1'b1));
    wait_us(0.2);
    check(!ready_b, "end b stayed ready while end a restarted");
    expect_link_up($realtime + READY_WITHIN, "after end a restarted");
    expect_prbs(1'b1, 1'b1, 1.0);
  endtask

  task automatic latency_case();
    release_resets(0.0);
    expect_link_up(RESET_RELEASE + READY_WITHIN, "bring-up");
    expect_prbs(1'b1, 1'b1, 1.0);
  endtask

  task automatic far_active();
    logic [31:0] flags;
    release_resets(0.0);
    wait_us(READY_WITHIN / US);
    read_register(0, FLAGS, flags);
    $display("  end a flags %02h, ready %0d", flags, ready_a);
    check(flags[2] == 1'b1, "end a did not flag an active far end");
    check(!ready_a, "end a went ready against an active far end");
  endtask

  task automatic far_clock_missing();
    logic [31:0] status;
    release_resets(0.0);
    wait_us(15.0);
    read_register(0, STATUS, status);
    $display("  end a: state %0d far_absent %0d flag %0d", status[3:0], status[5], status[7]);
    check(status[3:0] == CLOCK_DETECT, $sformatf("end a left clock detect (state %0d)", status[3:0]));
    check(status[5] == 1'b1, "end a does not show far_absent");
    check(!flag_a && !ready_a, "end a flagged or went ready");
  endtask

  // detector decisions of end a at each phase while its own clock runs alone
  int  detector_samples [4] = '{0, 0, 0, 0};
  int  detector_passes [4] = '{0, 0, 0, 0};
  bit  counting_detector = 1'b0;

  always @(posedge `END_A.clk_ser) begin
    if (counting_detector && !clock_mute[0] && state[0] == CLOCK_DETECT) begin
      detector_samples[`END_A.det_phase]++;
      if (`END_A.det === 1'b1) detector_passes[`END_A.det_phase]++;
    end
  end

  task automatic own_clock_echo();
    release_resets(0.0);
    wait_us(2.0);
    counting_detector = 1'b1;
    wait_us(8.0);
    counting_detector = 1'b0;
    for (int phase = 0; phase < 4; phase++) begin
      $display("  phase %0d: %0d of %0d detector samples pass", phase, detector_passes[phase], detector_samples[phase]);
      check(detector_samples[phase] > 100, $sformatf("phase %0d sampled %0d times", phase, detector_samples[phase]));
      check(detector_passes[phase] * 2 < detector_samples[phase],
            $sformatf("own clock echo passes at phase %0d", phase));
    end
    check(highest_state[0] <= CLOCK_DETECT, "end a accepted its own clock echo");
  endtask

  // Hold a clock code on both ends until both have accepted a clock, so that
  // the own residual is large while they listen, then hand the code back to
  // the sequencer.
  localparam int LARGE_RESIDUAL_CODE = 4;

  task automatic hold_clock_code(input int side, input bit hold);
    if (hold) write_register(side, CLOCK_CODE, 32'(LARGE_RESIDUAL_CODE));
    write_register(side, OVERRIDE, hold ? 32'h10 : 32'h0);
  endtask

  task automatic print_own_passes(input string label);
    for (int phase = 0; phase < 4; phase++)
      $display("  %s, phase %0d: %0d of %0d detector samples pass with the own clock running", label, phase,
               detector_passes[phase], detector_samples[phase]);
  endtask

  // far clock at every offset against the detector phases, own residual large
  task automatic residual_phase();
    int phase;
    bit reached;
    if (!$value$plusargs("phase=%d", phase)) $fatal(1, "tb_logic: the residual_phase case needs +phase=N");
    wait_us(RESET_RELEASE / US);
    rst_n_a = 1'b1;
    rst_n_b = 1'b1;
    fork
      hold_clock_code(0, 1'b1);
      hold_clock_code(1, 1'b1);
    join
    counting_detector = 1'b1;
    reached = 1'b0;
    while ($realtime < RESET_RELEASE + 6.0 * US) begin
      @(posedge clk_word_a);
      if (highest_state[0] >= OTHER_SLOT && highest_state[1] >= OTHER_SLOT) begin
        reached = 1'b1;
        break;
      end
    end
    counting_detector = 1'b0;
    print_own_passes($sformatf("far phase %0d, end a at code %0d", phase, LARGE_RESIDUAL_CODE));
    check(reached, $sformatf("far phase %0d: clock not accepted by 6 us (highest states a %0d b %0d)", phase,
                             highest_state[0], highest_state[1]));
    fork
      hold_clock_code(0, 1'b0);
      hold_clock_code(1, 1'b0);
    join
    expect_link_up(RESET_RELEASE + READY_WITHIN, $sformatf("far phase %0d", phase));
    expect_calibration_time();
    expect_prbs(1'b1, 1'b1, 1.0);
  endtask

  // Far end absent, and end a's threshold held two steps over the zero it
  // found: the own residual passes while the own clock runs, and is never
  // taken for a far clock.
  localparam int LOW_THRESHOLD_STEPS = 2;

  function automatic logic [5:0] trim_code(input int value);
    return {value > 0, 5'(value < 0 ? -value : value)};
  endfunction

  task automatic own_echo_large();
    logic [31:0] status, detect;
    int zero;
    int passing = 0;
    release_resets(0.0);
    wait_us(1.5);
    read_register(0, DETECT, detect);
    zero = trim_value(detect[13:8]);
    write_register(0, DETECT, 32'(trim_code(zero + LOW_THRESHOLD_STEPS)));
    write_register(0, CLOCK_CODE, 32'(LARGE_RESIDUAL_CODE));
    write_register(0, OVERRIDE, 32'h18);
    wait_us(0.5);
    counting_detector = 1'b1;
    wait_us(8.0);
    counting_detector = 1'b0;
    print_own_passes($sformatf("far end absent, end a at code %0d, threshold %0d steps over its zero %0d",
                               LARGE_RESIDUAL_CODE, LOW_THRESHOLD_STEPS, zero));
    read_register(0, STATUS, status);
    $display("  end a: state %0d far_absent %0d flag %0d, highest state %0d", status[3:0], status[5], status[7],
             highest_state[0]);
    for (int phase = 0; phase < 4; phase++) begin
      check(detector_samples[phase] > 100, $sformatf("phase %0d sampled %0d times", phase, detector_samples[phase]));
      if (detector_passes[phase] * 2 > detector_samples[phase]) passing++;
    end
    check(passing > 0, "the own clock passes at no phase, so the case proves nothing");
    check(highest_state[0] <= CLOCK_DETECT, $sformatf("end a accepted its own residual (state %0d)", highest_state[0]));
    check(status[5] == 1'b1 && !flag_a, "end a does not show far_absent, or flagged");
  endtask

  // An end that restarts during the slots is noticed by the far end in the
  // guard after the slot of role A, or by its monitor, and both ends then
  // come up from clock detect, at worst 11,201 word cycles after the restart.
  localparam real RESTART_WITHIN = 11.5 * US;

  // End a hears a far clock in the last cycles of its first marker, as role
  // B waits for that marker. Role B must not take the absence for a marker.
  task automatic marker_false_clock();
    bit reached;
    real aborted;
    release_resets(0.0);
    wait_state(0, ROLE_CONFIRM, RESET_RELEASE + READY_WITHIN, reached);
    check(reached, "end a never reached role confirm");
    while (clock_mute[0] !== 1'b1) @(negedge clk_word_a);
    wait_cycles(0, 66);
    lift_det[0] = 1'b1;
    wait_cycles(0, 29);
    lift_det[0] = 1'b0;
    aborted = $realtime;
    wait_cycles(0, 4);
    $display("  end a after the false clock in its marker: state %0d, end b state %0d", state[0], state[1]);
    check(state[0] == CLOCK_DETECT, $sformatf("end a did not return to clock detect (state %0d)", state[0]));
    expect_link_up(aborted + RESTART_WITHIN, "after the false clock in the marker");
    $display("  slot disagreements: %0d word cycles", slot_disagreements);
    check(slot_disagreements <= SLOT_SKEW, $sformatf("the ends disagreed on the slots for %0d word cycles",
                                                     slot_disagreements));
    expect_prbs(1'b1, 1'b1, 1.0);
  endtask

  // End b loses the far clock for 130 cycles while it waits for the marker,
  // longer than a marker and shorter than a lost clock, well before the marker.
  localparam int LONG_ABSENCE = 130;

  task automatic marker_long_absence();
    bit reached;
    real confirmed, ended, marker;
    release_resets(0.0);
    wait_state(0, ROLE_CONFIRM, RESET_RELEASE + READY_WITHIN, reached);
    check(reached, "end a never reached role confirm");
    confirmed = $realtime;
    while (state[1] != ROLE_CONFIRM || clock_mute[1] !== 1'b1) @(negedge clk_word_b);
    wait_cycles(1, 10);
    drop_det[1] = 1'b1;
    wait_cycles(1, LONG_ABSENCE);
    drop_det[1] = 1'b0;
    ended = $realtime;
    while (clock_mute[0] !== 1'b1 && $realtime < confirmed + 2.0 * US) @(negedge clk_word_a);
    marker = $realtime;
    $display("  forced absence ended %.0f ns before the marker", (marker - ended) / 1e3);
    check(marker - ended > 0.03 * US, "the forced absence reached the marker, so the case proves nothing");
    expect_link_up(RESET_RELEASE + READY_WITHIN, "after a long absence before the marker");
    $display("  slot disagreements: %0d word cycles", slot_disagreements);
    check(slot_disagreements <= SLOT_SKEW, $sformatf("the ends disagreed on the slots for %0d word cycles",
                                                     slot_disagreements));
    expect_calibration_time();
    expect_prbs(1'b1, 1'b1, 1.0);
  endtask

  // One end restarts as end a starts its slot. The other end must leave the
  // slots by the end of the guard, and neither may calibrate or reply while
  // the other is out of the slots once that time has passed. A step that the
  // far end's restart starves of its receive clock times out with its sticky
  // flag, and a flagged end waits for a restart, which the case then writes.
  localparam real NOTICE_WITHIN = 2.5 * US;

  task automatic restart_in_slot(input int side);
    bit reached;
    real restarted;
    release_resets(0.0);
    wait_state(0, OFFSET, RESET_RELEASE + READY_WITHIN, reached);
    check(reached, "end a never started its slot");
    while (state[1 - side] < OTHER_SLOT) @(posedge clk_word_a);
    write_register(side, CONTROL, control_word(0, side, 1'b1));
    restarted = $realtime;
    counting_disagreements = 1'b0;
    reached = 1'b0;
    while ($realtime < restarted + NOTICE_WITHIN) begin
      @(posedge clk_word_a);
      if (state[1 - side] <= ROLE_CONFIRM) begin
        reached = 1'b1;
        break;
      end
    end
    $display("  end %s restarted at %.2f us; end %s left the slots %0s at %.2f us", side_name(side), restarted / US,
             side_name(1 - side), reached ? "" : "not", $realtime / US);
    check(reached, $sformatf("end %s did not notice the restart within %.1f us", side_name(1 - side),
                             NOTICE_WITHIN / US));
    if ($realtime < restarted + NOTICE_WITHIN) wait_us((restarted + NOTICE_WITHIN - $realtime) / US);
    slot_disagreements = 0;
    counting_disagreements = 1'b1;
    if (side == 0 ? flag_b : flag_a) begin
      $display("  end %s flagged by the far end's restart, restarted at %.2f us", side_name(1 - side), $realtime / US);
      write_register(1 - side, CONTROL, control_word(0, 1 - side, 1'b1));
      restarted = $realtime;
    end
    expect_link_up(restarted + RESTART_WITHIN, $sformatf("after end %s restarted in the slots", side_name(side)));
    $display("  slot disagreements after %.1f us: %0d word cycles", NOTICE_WITHIN / US, slot_disagreements);
    check(slot_disagreements <= SLOT_SKEW, $sformatf("the ends disagreed on the slots for %0d word cycles",
                                                     slot_disagreements));
    expect_prbs(1'b1, 1'b1, 1.0);
  endtask

  // With the monitor of end a passing at one phase only, one short loss of
  // the far clock must not take end a off that phase.
  localparam int SHORT_LOSS = 14;

  task automatic monitor_short_loss();
    int dropped = 0;
    real lost;
    release_resets(0.0);
    expect_link_up(RESET_RELEASE + READY_WITHIN, "bring-up");
    mask_phase[0] = det_phase[0];
    mask_det[0] = 1'b1;
    wait_us(1.0);
    check(ready_a, "end a lost the clock with only its monitor phase passing");
    $display("  end a's monitor passes at phase %0d only; the far clock is dropped for %0d cycles", mask_phase[0],
             SHORT_LOSS);
    drop_det[0] = 1'b1;
    wait_cycles(0, SHORT_LOSS);
    drop_det[0] = 1'b0;
    lost = $realtime;
    while ($realtime < lost + 3.0 * US) begin
      @(posedge clk_word_a);
      if (!ready_a) dropped++;
    end
    mask_det[0] = 1'b0;
    $display("  end a out of ready for %0d word cycles after the loss, monitor phase %0d", dropped, det_phase[0]);
    check(dropped == 0, $sformatf("end a left ready after one short loss (%0d word cycles)", dropped));
    expect_link_up($realtime + READY_WITHIN, "after the short loss");
    expect_prbs(1'b1, 1'b1, 1.0);
  endtask

  // every change of end a's mode, one-way pairs to full duplex first
  localparam int MODE_STEPS = 16;
  localparam int MODE_A [MODE_STEPS] = '{1, 0, 2, 0, 1, 2, 0, 2, 1, 0, 3, 1, 3, 2, 3, 0};
  localparam int MODE_B [MODE_STEPS] = '{2, 0, 1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0};

  task automatic mode_changes();
    snapshot_t reference [2];
    snapshot_t now;
    int previous_a = 0;
    release_resets(0.0);
    expect_link_up(RESET_RELEASE + READY_WITHIN, "bring-up");
    for (int side = 0; side < 2; side++) take_snapshot(side, reference[side]);

    for (int step = 0; step < MODE_STEPS; step++) begin
      string label = $sformatf("modes %0d/%0d after %0d/%0d", MODE_A[step], MODE_B[step], previous_a,
                               step == 0 ? 0 : MODE_B[step - 1]);
      set_modes(MODE_A[step], MODE_B[step]);

      // power-down keeps the clock lane biased and muted
      if (MODE_A[step] == 3) begin
        wait_us(2.0);
        check(state[0] == POWER_DOWN && lane_en[0] == 8'h00, $sformatf("%s: end a not powered down", label));
        check(clock_en[0] && clock_mute[0], $sformatf("%s: end a's clock lane not biased and muted", label));
        check(!flag_a && !flag_b, $sformatf("%s: a flag was raised", label));

      // leaving it reruns the sequence from the stored codes
      end else if (previous_a == 3) begin
        expect_link_up($realtime + READY_WITHIN, label);
        for (int side = 0; side < 2; side++) begin
          take_snapshot(side, now);
          for (int lane = 0; lane < 8; lane++) begin
            int moved_a = trim_value(now.lanes[lane][21:16]) - trim_value(reference[side].lanes[lane][21:16]);
            int moved_b = trim_value(now.lanes[lane][29:24]) - trim_value(reference[side].lanes[lane][29:24]);
            check(moved_a >= -1 && moved_a <= 1 && moved_b >= -1 && moved_b <= 1,
                  $sformatf("%s: end %s lane %0d trims moved by %0d and %0d", label, side_name(side), lane,
                            moved_a, moved_b));
          end
          reference[side] = now;
        end

      // changes between the other modes keep every code
      end else begin
        wait_us(1.0);
        for (int side = 0; side < 2; side++) begin
          int mode = side == 0 ? MODE_A[step] : MODE_B[step];
          take_snapshot(side, now);
          check(now.status[3:0] == READY && now.flags == 0,
                $sformatf("%s: end %s state %0d flags %02h", label, side_name(side), now.status[3:0], now.flags));
          check(now.lanes == reference[side].lanes && now.detect == reference[side].detect,
                $sformatf("%s: end %s codes moved", label, side_name(side)));
          check(lane_en[side] == 8'hFF, $sformatf("%s: end %s lanes unbiased", label, side_name(side)));
          check(lane_mute[side] == ((mode == 2) ? 8'hFF : 8'h00),
                $sformatf("%s: end %s lane mute %02h", label, side_name(side), lane_mute[side]));
        end
        if (MODE_A[step] == 1 && MODE_B[step] == 2) expect_prbs(1'b1, 1'b0, 1.0);
        if (MODE_A[step] == 2 && MODE_B[step] == 1) expect_prbs(1'b0, 1'b1, 1.0);
      end
      $display("  %s checked at %.2f us", label, $realtime / US);
      previous_a = MODE_A[step];
    end
    expect_prbs(1'b1, 1'b1, 1.0);
  endtask

  task automatic far_power_down();
    logic [31:0] status;
    release_resets(0.0);
    expect_link_up(RESET_RELEASE + READY_WITHIN, "bring-up");
    write_register(1, CONTROL, control_word(3, 1, 1'b0));
    wait_us(5.0);
    read_register(0, STATUS, status);
    check(!ready_a && status[5] && !status[7],
          $sformatf("end a with the far end down: ready %0d far_absent %0d flag %0d", ready_a, status[5], status[7]));
    check(lane_en[1] == 8'h00 && clock_en[1] && clock_mute[1], "end b's lanes or clock lane wrong in power-down");
    wait_us(95.0);
    write_register(1, CONTROL, control_word(0, 1, 1'b0));
    expect_link_up($realtime + READY_WITHIN, "after 100 us of power-down");
    expect_prbs(1'b1, 1'b1, 1.0);
  endtask

  task automatic detector_offset();
    logic [31:0] detect;
    int zero, trim;
    release_resets(0.0);
    expect_link_up(RESET_RELEASE + READY_WITHIN, "bring-up");
    read_register(0, DETECT, detect);
    zero = trim_value(detect[13:8]);
    trim = trim_value(detect[5:0]);
    $display("  end a detector zero %0d, trim %0d", zero, trim);
    check(zero >= 5, $sformatf("end a detector zero %0d does not follow the offset", zero));
    check(trim - zero == 7, $sformatf("end a threshold %0d steps above its zero", trim - zero));
  endtask

  task automatic stuck();
    logic [31:0] flags, status;
    int lane;
    if (!$value$plusargs("stuck_a=%d", lane)) $fatal(1, "tb_logic: the stuck case needs +stuck_a=LANE");
    release_resets(0.0);
    wait_us(READY_WITHIN / US);
    read_register(0, FLAGS, flags);
    read_register(0, STATUS, status);
    $display("  end a flags %02h lane flags %02h ready %0d", flags, status[15:8], ready_a);
    check(flags[1] == 1'b1, "end a has no offset time-out flag");
    check(status[15:8] == 8'(1 << lane), $sformatf("lane flags %02h, expected lane %0d alone", status[15:8], lane));
    check(flag_a && !ready_a, "end a not flagged or ready");
  endtask

  initial begin
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "tb_logic: no +case=NAME");
    $display("case %s: started", case_name);
    if (case_name.substr(0, 7) == "latency_") latency_case();
    else if (case_name.substr(0, 13) == "residual_phase") residual_phase();
    else case (case_name)
      "bring_up":            bring_up();
      "roles_swapped":       roles_swapped();
      "same_roles_a":        same_roles(0, 0.0);
      "same_roles_a_apart":  same_roles(0, 0.5);
      "same_roles_b":        same_roles(1, 0.0);
      "late_reset_2us":      late_reset(2.0);
      "late_reset_20us":     late_reset(20.0);
      "held_in_reset":       held_in_reset();
      "restart_while_ready": restart_while_ready();
      "far_active":          far_active();
      "far_clock_missing":   far_clock_missing();
      "own_clock_echo":      own_clock_echo();
      "own_echo_large":      own_echo_large();
      "mode_changes":        mode_changes();
      "far_power_down":      far_power_down();
      "detector_offset":     detector_offset();
      "stuck":               stuck();
      "marker_false_clock":  marker_false_clock();
      "marker_long_absence": marker_long_absence();
      "restart_a_in_slot":   restart_in_slot(0);
      "restart_b_in_slot":   restart_in_slot(1);
      "monitor_short_loss":  monitor_short_loss();
      default: $fatal(1, "tb_logic: unknown case %s", case_name);
    endcase
    if (case_name != "held_in_reset" && case_name != "far_clock_missing" && case_name != "own_clock_echo"
        && case_name != "own_echo_large" && case_name != "far_active" && case_name.substr(0, 10) != "same_roles")
      expect_global_checks();
    if (failures == 0) $display("case %s: PASS", case_name);
    else $display("case %s: FAIL %s", case_name, first_reason);
    $finish;
  end

endmodule
