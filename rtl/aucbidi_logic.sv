// aucbidi link logic

module aucbidi_logic #(
  // the fitted replica's amplitude falls as its code rises
  parameter bit CODE_RAISES_AMPLITUDE = 1'b0,
  parameter bit TAP_UP_ON_MATCH       = 1'b1,
  parameter int TAP_FIRST             = 2,
  parameter int MID_FIRST             = 5,
  parameter int MID_LAST              = 12,
  parameter int THRESHOLD_STEPS       = 7,
  parameter int CODE_RESET            = 16,
  parameter int CLOCK_CODE_RESET      = 16,
  parameter int SLOT_CYCLES           = 2200,
  parameter int GUARD_CYCLES          = 100,
  parameter int FAR_ABSENT_CYCLES     = 2048,
  parameter int QUIET_WINDOW          = 32
) (
  input  logic             clk_word,
  input  logic             clk_ser,
  input  logic             clk_rx,
  input  logic             rst_n,
  input  logic             role_strap,
  input  logic             reg_write,
  input  logic [7:0]       reg_address,
  input  logic [31:0]      reg_write_data,
  output logic [31:0]      reg_read_data,
  input  logic [7:0][15:0] tx_data,
  output logic [7:0][15:0] rx_data,
  output logic [7:0][7:0]  tx_d,
  input  logic [7:0][7:0]  rx_d,
  output logic [7:0]       lane_en,
  output logic [7:0]       lane_mute,
  output logic [7:0]       lane_rmute,
  output logic [2:0]       cm_code,
  output logic [7:0][4:0]  code,
  output logic [7:0][4:0]  tap_code,
  output logic [7:0][5:0]  trim_a,
  output logic [7:0][5:0]  trim_b,
  output logic             clock_en,
  output logic             clock_mute,
  output logic             clock_rmute,
  output logic [4:0]       clock_code,
  output logic             clock_short,
  input  logic             det,
  output logic [1:0]       det_phase,
  output logic [5:0]       trim_d,
  output logic             ready,
  output logic             flag
);

  // quiet check: more than 1 % of the decisions wrong flags the lane
  localparam int QUIET_LIMIT = (2 * 8 * QUIET_WINDOW) / 100;

  // resets, one per clock
  logic rst_word_n;
  logic rst_ser_n;
  logic rst_rx_n;

  reset_sync word_reset (.clk(clk_word), .rst_n, .rst_sync_n(rst_word_n));
  reset_sync ser_reset  (.clk(clk_ser),  .rst_n, .rst_sync_n(rst_ser_n));
  reset_sync rx_reset   (.clk(clk_rx),   .rst_n, .rst_sync_n(rst_rx_n));

  // registers
  logic [1:0]       mode;
  logic             role;
  logic             start;
  logic             prbs;
  logic             restart;
  logic             tap_enable;
  logic [4:0]       override_select;
  logic [5:0]       trim_d_override;
  logic [4:0]       clock_code_override;
  logic [7:0][4:0]  code_override;
  logic [7:0][4:0]  tap_override;
  logic [7:0][5:0]  trim_a_override;
  logic [7:0][5:0]  trim_b_override;
  logic             clear_counters;
  logic [3:0]       state;
  logic             far_absent;
  logic             clock_present;
  logic [7:0]       flag_set;
  logic [7:0]       lane_flag_set;
  logic [7:0]       flags;
  logic [7:0]       lane_flags;
  logic [5:0]       det_zero;
  logic [7:0][15:0] prbs_errors;
  logic [31:0]      prbs_bits;
  logic [7:0][4:0]  latency;
  logic [19:0]      calib_cycles;

  registers #(.CODE_RESET(CODE_RESET), .CLOCK_CODE_RESET(CLOCK_CODE_RESET)) register_block (
    .clk(clk_word), .rst_n(rst_word_n), .role_strap,
    .reg_write, .reg_address, .reg_write_data, .reg_read_data,
    .mode, .role, .start, .prbs, .restart, .tap_enable, .override_select, .cm_code,
    .trim_d_override, .clock_code_override, .code_override, .tap_override, .trim_a_override, .trim_b_override,
    .clear_counters,
    .state, .ready, .far_absent, .clock_present, .flag_set, .lane_flag_set, .flags, .lane_flags,
    .trim_d, .det_zero, .clock_code, .code, .tap_code, .trim_a, .trim_b,
    .prbs_errors, .prbs_bits, .latency, .calib_cycles
  );

  assign flag = |flags;

  // detector samples
  logic [1:0] det_samples;

  detector_capture detector_samples (
    .clk_ser, .rst_ser_n, .det, .clk_word, .rst_word_n, .samples(det_samples)
  );

  // sequencer
  logic [2:0] function_select;
  logic       begin_step;
  logic       accumulate;
  logic       evaluate;
  logic       correlate;
  logic [4:0] candidate;
  logic [1:0] quiet_shift;
  logic [1:0] tap_probe;
  logic       lanes_enabled;
  logic       data_muted;
  logic       replica_muted;
  logic       send_runs;
  logic       send_data;
  logic       receive_data;
  logic       clock_muted;
  logic [7:0] lane_done;
  logic [7:0] lane_quiet_fail;

  sequencer #(
    .THRESHOLD_STEPS(THRESHOLD_STEPS), .SLOT_CYCLES(SLOT_CYCLES), .GUARD_CYCLES(GUARD_CYCLES),
    .FAR_ABSENT_CYCLES(FAR_ABSENT_CYCLES), .QUIET_WINDOW(QUIET_WINDOW), .CLOCK_CODE_RESET(CLOCK_CODE_RESET)
  ) bring_up (
    .clk(clk_word), .rst_n(rst_word_n),
    .start, .restart, .role, .mode,
    .override_trim_d(override_select[3]), .override_clock_code(override_select[4]),
    .trim_d_override, .clock_code_override,
    .any_flag(flag), .lane_flags,
    .det_samples, .lane_done, .lane_quiet_fail, .lane_codes(code),
    .state, .ready, .far_absent, .clock_present, .flag_set, .lane_flag_set,
    .function_select, .begin_step, .accumulate, .evaluate, .correlate, .candidate, .quiet_shift, .tap_probe,
    .lanes_enabled, .data_muted, .replica_muted, .send_runs, .send_data, .receive_data,
    .clock_muted, .clock_short, .det_phase, .trim_d, .det_zero, .clock_code, .calib_cycles
  );

  assign lane_en     = {8{lanes_enabled}};
  assign lane_mute   = {8{data_muted}};
  assign lane_rmute  = {8{replica_muted}};
  assign clock_en    = 1'b1;
  assign clock_mute  = clock_muted;
  assign clock_rmute = 1'b0;

  // receive path, never reset after power-up
  logic [7:0][15:0] rx_word;
  logic             rx_valid;

  rx_gearbox receive_gearbox (
    .clk_rx, .rst_rx_n, .rx_d, .clk_word, .rst_word_n, .rx_word, .valid(rx_valid)
  );

  assign rx_data = rx_word;

  // runs of 16 ones and 16 zeros, one word each
  logic run_phase;

  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) run_phase <= 1'b0;
    else             run_phase <= ~run_phase;
  end

  // counts shared by the lanes' calibration: decisions in the current window,
  // and the run pattern of the latency candidate under test
  localparam logic [2:0] FUNCTION_OFFSET = 3'd1;
  localparam logic [2:0] FUNCTION_QUIET  = 3'd2;
  localparam logic [2:0] FUNCTION_ECHO   = 3'd4;
  localparam logic [2:0] FUNCTION_TAP    = 3'd5;

  logic [9:0]  count_total;
  logic [15:0] expected;

  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) begin
      count_total <= '0;
    end else if (begin_step || (evaluate && function_select != FUNCTION_QUIET)) begin
      count_total <= '0;
    end else if (accumulate && rx_valid) begin
      // the echo loop counts eight mid-run decisions a word at every latency
      case (function_select)
        FUNCTION_OFFSET, FUNCTION_QUIET, FUNCTION_ECHO: count_total <= count_total + 10'd8;
        FUNCTION_TAP:                                   count_total <= count_total + 10'd1;
        default: ;
      endcase
    end
  end

  for (genvar position = 0; position < 16; position++) begin : candidate_runs
    logic [4:0] candidate_offset;
    assign candidate_offset   = 5'(position) - candidate;
    assign expected[position] = candidate_offset < 5'd16;
  end

  // PRBS7 on every lane, one pattern and one bit count for all
  logic [15:0]      prbs_word;
  logic [7:0]       prbs_locked;
  logic             prbs_counting;
  logic [7:0][15:0] tx_word;

  prbs7_generator generator (.clk(clk_word), .rst_n(rst_word_n), .word(prbs_word));

  prbs7_bit_counter bit_counter (
    .clk(clk_word), .rst_n(rst_word_n),
    .enable(prbs && receive_data), .valid(rx_valid), .locked(prbs_locked), .clear(clear_counters),
    .counting(prbs_counting), .bits(prbs_bits)
  );

  // lanes
  for (genvar lane = 0; lane < 8; lane++) begin : lanes
    prbs7_checker error_checker (
      .clk(clk_word), .rst_n(rst_word_n),
      .enable(prbs && receive_data), .valid(rx_valid), .word(rx_word[lane]), .clear(clear_counters),
      .counting(prbs_counting), .locked(prbs_locked[lane]), .errors(prbs_errors[lane])
    );

    lane_calibration #(
      .CODE_RAISES_AMPLITUDE(CODE_RAISES_AMPLITUDE), .TAP_UP_ON_MATCH(TAP_UP_ON_MATCH),
      .MID_FIRST(MID_FIRST), .MID_LAST(MID_LAST), .TAP_FIRST(TAP_FIRST),
      .QUIET_LIMIT(QUIET_LIMIT), .CODE_RESET(CODE_RESET)
    ) calibration (
      .clk(clk_word), .rst_n(rst_word_n),
      .rx_word(rx_word[lane]), .rx_valid, .run_phase,
      .function_select, .begin_step, .accumulate, .evaluate, .quiet_shift, .tap_probe, .correlate, .candidate,
      .expected, .count_total,
      .override_code(override_select[0]), .override_tap(override_select[1]), .override_trim(override_select[2]),
      .tap_enable,
      .code_override(code_override[lane]), .tap_override(tap_override[lane]),
      .trim_a_override(trim_a_override[lane]), .trim_b_override(trim_b_override[lane]),
      .trim_a(trim_a[lane]), .trim_b(trim_b[lane]), .code(code[lane]), .tap_code(tap_code[lane]),
      .latency(latency[lane]), .done(lane_done[lane]), .quiet_fail(lane_quiet_fail[lane])
    );

    assign tx_word[lane] = send_runs ? {16{run_phase}}
                         : !send_data ? 16'd0
                         : prbs ? prbs_word : tx_data[lane];
  end

  // transmit path
  tx_gearbox transmit_gearbox (
    .clk_word, .rst_word_n, .clk_ser, .rst_ser_n, .word(tx_word), .tx_d
  );

endmodule
