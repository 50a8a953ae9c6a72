// Calibration loops of one bit-lane

module lane_calibration #(
  parameter bit       CODE_RAISES_AMPLITUDE = 1'b0,
  parameter bit       TAP_UP_ON_MATCH       = 1'b1,
  parameter int       MID_FIRST             = 5,
  parameter int       MID_LAST              = 12,
  parameter int       TAP_FIRST             = 2,
  parameter int       QUIET_LIMIT           = 5,
  parameter int       REVERSALS             = 3,
  parameter int       CODE_RESET            = 16
) (
  input  logic        clk,
  input  logic        rst_n,

  input  logic [15:0] rx_word,
  input  logic        rx_valid,
  input  logic        run_phase,

  input  logic [2:0]  function_select,
  input  logic        begin_step,
  input  logic        accumulate,
  input  logic        evaluate,
  input  logic [1:0]  quiet_shift,
  input  logic [1:0]  tap_probe,
  input  logic        correlate,
  input  logic [4:0]  candidate,

  input  logic        override_code,
  input  logic        override_tap,
  input  logic        override_trim,
  input  logic        tap_enable,
  input  logic [4:0]  code_override,
  input  logic [4:0]  tap_override,
  input  logic [5:0]  trim_a_override,
  input  logic [5:0]  trim_b_override,

  output logic [5:0]  trim_a,
  output logic [5:0]  trim_b,
  output logic [4:0]  code,
  output logic [4:0]  tap_code,
  output logic [4:0]  latency,
  output logic        done,
  output logic        quiet_fail
);

  localparam logic [2:0] FUNCTION_OFFSET  = 3'd1;
  localparam logic [2:0] FUNCTION_QUIET   = 3'd2;
  localparam logic [2:0] FUNCTION_LATENCY = 3'd3;
  localparam logic [2:0] FUNCTION_ECHO    = 3'd4;
  localparam logic [2:0] FUNCTION_TAP     = 3'd5;

  localparam logic [1:0] SHIFT_UP   = 2'd1;
  localparam logic [1:0] SHIFT_DOWN = 2'd2;

  // sign-magnitude conversions
  function automatic logic signed [5:0] from_sign_magnitude(input logic [5:0] value);
    return value[5] ? $signed({1'b0, value[4:0]}) : -$signed({1'b0, value[4:0]});
  endfunction

  function automatic logic [5:0] to_sign_magnitude(input logic signed [5:0] value);
    logic [4:0] magnitude;
    magnitude = (value < 0) ? 5'(-value) : 5'(value);
    return {value > 0, magnitude};
  endfunction

  function automatic logic signed [5:0] shifted(input logic signed [5:0] value, input logic [1:0] shift);
    logic signed [6:0] wide;
    wide = 7'(value);
    if (shift == SHIFT_UP) wide = wide + 7'sd3;
    else if (shift == SHIFT_DOWN) wide = wide - 7'sd3;
    if (wide > 7'sd31) wide = 7'sd31;
    if (wide < -7'sd31) wide = -7'sd31;
    return 6'(wide);
  endfunction

  function automatic logic [4:0] popcount(input logic [15:0] bits);
    logic [4:0] count;
    count = '0;
    for (int bit_index = 0; bit_index < 16; bit_index++) count = count + 5'(bits[bit_index]);
    return count;
  endfunction

  // Bit position i of a word counts from the oldest bit (word bit 15). The
  // run that holds position i started (i - latency) mod 16 bits earlier, and
  // it carries run_phase when (i - latency) mod 32 is below 16.
  logic [15:0] received;
  logic [15:0] transmitted;
  logic [15:0] in_middle;
  logic [15:0] agree;
  logic [15:0] first_tap;
  logic [15:0] second_tap;

  for (genvar position = 0; position < 16; position++) begin : positions
    logic [4:0] offset_from_run;
    assign offset_from_run       = 5'(position) - latency;
    assign received[position]    = rx_word[15 - position];
    assign transmitted[position] = offset_from_run[4] ? ~run_phase : run_phase;
    assign in_middle[position]   = offset_from_run[3:0] >= 4'(MID_FIRST) && offset_from_run[3:0] <= 4'(MID_LAST);
    assign first_tap[position]   = offset_from_run[3:0] == 4'(TAP_FIRST);
    assign second_tap[position]  = offset_from_run[3:0] == 4'(TAP_FIRST + 1);
  end

  assign agree = ~(received ^ transmitted);

  // decision counts of the current window
  logic [9:0]  count_a;
  logic [9:0]  count_b;
  logic [9:0]  count_total;
  logic [4:0]  ones_a;
  logic [4:0]  ones_b;
  logic [4:0]  wrong_a;
  logic [4:0]  wrong_b;
  logic [4:0]  agreements;
  logic [4:0]  votes;

  assign ones_a     = popcount(rx_word & 16'hAAAA);
  assign ones_b     = popcount(rx_word & 16'h5555);
  assign wrong_a    = (quiet_shift == SHIFT_UP) ? ones_a : 5'd8 - ones_a;
  assign wrong_b    = (quiet_shift == SHIFT_UP) ? ones_b : 5'd8 - ones_b;
  assign votes      = popcount(in_middle);
  assign agreements = popcount(in_middle & agree);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count_a     <= '0;
      count_b     <= '0;
      count_total <= '0;
    end else if (begin_step || (evaluate && function_select != FUNCTION_QUIET)) begin
      count_a     <= '0;
      count_b     <= '0;
      count_total <= '0;
    end else if (accumulate && rx_valid) begin
      case (function_select)
        FUNCTION_OFFSET: begin
          count_a     <= count_a + 10'(ones_a);
          count_b     <= count_b + 10'(ones_b);
          count_total <= count_total + 10'd8;
        end
        // above the offset every decision should be 0, below it 1
        FUNCTION_QUIET: begin
          count_a     <= count_a + 10'(wrong_a);
          count_b     <= count_b + 10'(wrong_b);
          count_total <= count_total + 10'd8;
        end
        FUNCTION_ECHO: begin
          count_a     <= count_a + 10'(agreements);
          count_total <= count_total + 10'(votes);
        end
        // one decision a word at each tap position
        FUNCTION_TAP: begin
          count_a     <= count_a + 10'(|(first_tap & agree));
          count_b     <= count_b + 10'(|(second_tap & agree));
          count_total <= count_total + 10'd1;
        end
        default: ;
      endcase
    end
  end

  // offset loop, one stepper per slicer
  logic signed [5:0] trim_a_value;
  logic signed [5:0] trim_b_value;
  logic              trim_a_done;
  logic              trim_b_done;
  logic              offset_step;

  assign offset_step = evaluate && function_select == FUNCTION_OFFSET && !override_trim;

  sign_sign #(.MINIMUM(-31), .MAXIMUM(31), .RESET_VALUE(0), .REVERSALS(REVERSALS)) trim_a_loop (
    .clk, .rst_n,
    .load(override_trim), .load_value(from_sign_magnitude(trim_a_override)),
    .clear(begin_step), .step(offset_step), .up({count_a, 1'b0} > {1'b0, count_total}),
    .value(trim_a_value), .done(trim_a_done)
  );

  sign_sign #(.MINIMUM(-31), .MAXIMUM(31), .RESET_VALUE(0), .REVERSALS(REVERSALS)) trim_b_loop (
    .clk, .rst_n,
    .load(override_trim), .load_value(from_sign_magnitude(trim_b_override)),
    .clear(begin_step), .step(offset_step), .up({count_b, 1'b0} > {1'b0, count_total}),
    .value(trim_b_value), .done(trim_b_done)
  );

  assign trim_a = to_sign_magnitude(shifted(trim_a_value, (function_select == FUNCTION_QUIET) ? quiet_shift : 2'd0));
  assign trim_b = to_sign_magnitude(shifted(trim_b_value, (function_select == FUNCTION_QUIET) ? quiet_shift : 2'd0));

  // echo loop on the replica code, from mid-run decisions
  logic signed [5:0] code_value;
  logic              code_done;
  logic              echo_step;
  logic              residual_follows_data;

  assign residual_follows_data = {count_a, 1'b0} > {1'b0, count_total};
  assign echo_step = evaluate && function_select == FUNCTION_ECHO && !override_code;

  sign_sign #(.MINIMUM(0), .MAXIMUM(31), .RESET_VALUE(CODE_RESET), .REVERSALS(REVERSALS)) code_loop (
    .clk, .rst_n,
    .load(override_code), .load_value({1'b0, code_override}),
    .clear(begin_step), .step(echo_step),
    .up(residual_follows_data == CODE_RAISES_AMPLITUDE),
    .value(code_value), .done(code_done)
  );

  // the code never goes below 0, so its sign bit is always clear
  logic unused_code_sign;
  assign unused_code_sign = code_value[5];
  assign code = code_value[4:0];

  // The far pad's echo lands one round trip after each edge, which is one of
  // the two tap positions depending on the sampling phase. Two probes, with
  // the tap at either end of its range, show which position it moves, and
  // the loop then steps on that position alone.
  localparam logic [1:0] PROBE_LOW  = 2'd1;
  localparam logic [1:0] PROBE_HIGH = 2'd2;

  logic [1:0]        first_follows;
  logic [1:0]        second_follows;
  logic [10:0]       tap_agreements;
  logic [10:0]       tap_votes;
  logic signed [4:0] tap_value;
  logic              tap_done;
  logic              tap_step;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      first_follows  <= '0;
      second_follows <= '0;
    end else if (evaluate && function_select == FUNCTION_TAP && tap_probe != 2'd0) begin
      first_follows[tap_probe == PROBE_HIGH]  <= {count_a, 1'b0} > {1'b0, count_total};
      second_follows[tap_probe == PROBE_HIGH] <= {count_b, 1'b0} > {1'b0, count_total};
    end
  end

  logic first_moves;
  logic second_moves;

  assign first_moves    = ^first_follows || !(^second_follows);
  assign second_moves   = ^second_follows || !(^first_follows);
  assign tap_agreements = (first_moves ? {1'b0, count_a} : 11'd0) + (second_moves ? {1'b0, count_b} : 11'd0);
  assign tap_votes      = (first_moves ? {1'b0, count_total} : 11'd0) + (second_moves ? {1'b0, count_total} : 11'd0);

  assign tap_step = evaluate && function_select == FUNCTION_TAP && tap_probe == 2'd0 && !override_tap && tap_enable;

  sign_sign #(.WIDTH(5), .MINIMUM(-16), .MAXIMUM(15), .RESET_VALUE(0), .REVERSALS(REVERSALS)) tap_loop (
    .clk, .rst_n,
    .load(override_tap), .load_value(tap_override),
    .clear(begin_step), .step(tap_step),
    .up(({tap_agreements, 1'b0} > {1'b0, tap_votes}) == TAP_UP_ON_MATCH),
    .value(tap_value), .done(tap_done)
  );

  always_comb begin
    if (function_select == FUNCTION_TAP && tap_probe == PROBE_LOW)       tap_code = 5'b10000;
    else if (function_select == FUNCTION_TAP && tap_probe == PROBE_HIGH) tap_code = 5'b01111;
    else                                                                 tap_code = tap_enable ? tap_value : 5'd0;
  end

  // latency search: majority of each bit position against the run phase
  logic [3:0]  position_count [16];
  logic [15:0] majority;
  logic [15:0] expected;
  logic [4:0]  score;
  logic [4:0]  best_score;
  logic [4:0]  best_candidate;
  logic        latency_found;

  for (genvar position = 0; position < 16; position++) begin : correlation
    logic [4:0] candidate_offset;
    assign candidate_offset   = 5'(position) - candidate;
    assign majority[position] = position_count[position] >= 4'd8;
    assign expected[position] = candidate_offset < 5'd16;
  end

  assign score = popcount(~(majority ^ expected));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int position = 0; position < 16; position++) position_count[position] <= '0;
      best_score     <= '0;
      best_candidate <= '0;
      latency        <= '0;
      latency_found  <= 1'b0;
    end else if (function_select != FUNCTION_LATENCY || begin_step) begin
      for (int position = 0; position < 16; position++) position_count[position] <= '0;
      best_score    <= '0;
      latency_found <= 1'b0;
    end else if (evaluate) begin
      for (int position = 0; position < 16; position++) position_count[position] <= '0;
      best_score <= '0;
      if (best_score >= 5'd15) begin
        latency       <= best_candidate;
        latency_found <= 1'b1;
      end
    end else begin
      if (accumulate && rx_valid)
        for (int position = 0; position < 16; position++)
          if (received[position] == run_phase && position_count[position] != 4'd15)
            position_count[position] <= position_count[position] + 4'd1;
      if (correlate && score > best_score) begin
        best_score     <= score;
        best_candidate <= candidate;
      end
    end
  end

  // quiet check verdict
  logic quiet_checked;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      quiet_fail    <= 1'b0;
      quiet_checked <= 1'b0;
    end else if (begin_step) begin
      quiet_fail    <= 1'b0;
      quiet_checked <= 1'b0;
    end else if (evaluate && function_select == FUNCTION_QUIET) begin
      quiet_fail    <= count_a > 10'(QUIET_LIMIT) || count_b > 10'(QUIET_LIMIT);
      quiet_checked <= 1'b1;
    end
  end

  // completion of the current step
  always_comb begin
    case (function_select)
      FUNCTION_OFFSET:  done = override_trim || (trim_a_done && trim_b_done);
      FUNCTION_QUIET:   done = quiet_checked;
      FUNCTION_LATENCY: done = latency_found;
      FUNCTION_ECHO:    done = override_code || code_done;
      FUNCTION_TAP:     done = override_tap || !tap_enable || tap_done;
      default:          done = 1'b0;
    endcase
  end

endmodule
