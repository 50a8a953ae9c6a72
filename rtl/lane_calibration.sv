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
  input  logic [15:0] expected,
  input  logic [9:0]  count_total,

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

  localparam int MIDDLE = MID_LAST - MID_FIRST + 1;

  if (MID_FIRST < 0 || MID_LAST > 15 || MIDDLE < 1 || TAP_FIRST < 0 || TAP_FIRST > 14) begin : window_range
    $error("lane_calibration: decision positions %0d to %0d or tap %0d lie outside a word", MID_FIRST, MID_LAST,
           TAP_FIRST);
  end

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
  // it carries run_phase when (i - latency) mod 32 is below 16. Rotating the
  // word by the latency puts the bit that is k bits into its run at index k,
  // so the middle and tap positions become fixed indices. Index k has wrapped
  // past the word's end when k + latency mod 16 reaches 16, which flips the
  // run it belongs to.
  logic [15:0] received;
  logic [15:0] rotated;
  logic [15:0] into_run;
  logic [15:0] agree;

  for (genvar position = 0; position < 16; position++) begin : positions
    assign received[position] = rx_word[15 - position];
  end

  assign rotated = 16'({received, received} >> latency[3:0]);

  for (genvar index = 0; index < 16; index++) begin : run_indices
    logic wrapped;
    assign wrapped         = 5'(index) + 5'(latency[3:0]) >= 5'd16;
    assign into_run[index] = rotated[index];
    assign agree[index]    = ~(into_run[index] ^ run_phase ^ latency[4] ^ wrapped);
  end

  // decision counts of the current window, against the shared total
  logic [9:0]  count_a;
  logic [9:0]  count_b;
  logic [4:0]  ones_a;
  logic [4:0]  ones_b;
  logic [4:0]  agreements;
  logic [15:0] quiet_flip;
  logic        first_agrees;
  logic        second_agrees;
  logic        first_moves;
  logic        second_moves;

  // above the offset every decision should be 0, below it 1
  assign quiet_flip    = (function_select == FUNCTION_QUIET && quiet_shift != SHIFT_UP) ? 16'hFFFF : 16'h0000;
  assign ones_a        = popcount((rx_word ^ quiet_flip) & 16'hAAAA);
  assign ones_b        = popcount((rx_word ^ quiet_flip) & 16'h5555);
  assign agreements    = popcount(16'(agree[MID_LAST:MID_FIRST]));
  assign first_agrees  = agree[TAP_FIRST];
  assign second_agrees = agree[TAP_FIRST + 1];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count_a <= '0;
      count_b <= '0;
    end else if (begin_step || (evaluate && function_select != FUNCTION_QUIET)) begin
      count_a <= '0;
      count_b <= '0;
    end else if (accumulate && rx_valid) begin
      case (function_select)
        FUNCTION_OFFSET, FUNCTION_QUIET: begin
          count_a <= count_a + 10'(ones_a);
          count_b <= count_b + 10'(ones_b);
        end
        FUNCTION_ECHO: count_a <= count_a + 10'(agreements);
        // One decision a word at each tap position. Once the probes are
        // over, count_a sums the positions that the tap moves.
        FUNCTION_TAP: begin
          if (tap_probe != 2'd0) begin
            count_a <= count_a + 10'(first_agrees);
            count_b <= count_b + 10'(second_agrees);
          end else begin
            count_a <= count_a + 10'(first_moves && first_agrees) + 10'(second_moves && second_agrees);
          end
        end
        default: ;
      endcase
    end
  end

  logic a_majority;
  logic b_majority;
  logic sum_majority;

  assign a_majority   = {count_a, 1'b0} > {1'b0, count_total};
  assign b_majority   = {count_b, 1'b0} > {1'b0, count_total};
  assign sum_majority = count_a > count_total;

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
    .clear(begin_step), .step(offset_step), .up(a_majority),
    .value(trim_a_value), .done(trim_a_done)
  );

  sign_sign #(.MINIMUM(-31), .MAXIMUM(31), .RESET_VALUE(0), .REVERSALS(REVERSALS)) trim_b_loop (
    .clk, .rst_n,
    .load(override_trim), .load_value(from_sign_magnitude(trim_b_override)),
    .clear(begin_step), .step(offset_step), .up(b_majority),
    .value(trim_b_value), .done(trim_b_done)
  );

  assign trim_a = to_sign_magnitude(shifted(trim_a_value, (function_select == FUNCTION_QUIET) ? quiet_shift : 2'd0));
  assign trim_b = to_sign_magnitude(shifted(trim_b_value, (function_select == FUNCTION_QUIET) ? quiet_shift : 2'd0));

  // echo loop on the replica code, from mid-run decisions
  logic signed [5:0] code_value;
  logic              code_done;
  logic              echo_step;

  assign echo_step = evaluate && function_select == FUNCTION_ECHO && !override_code;

  sign_sign #(.MINIMUM(0), .MAXIMUM(31), .RESET_VALUE(CODE_RESET), .REVERSALS(REVERSALS)) code_loop (
    .clk, .rst_n,
    .load(override_code), .load_value({1'b0, code_override}),
    .clear(begin_step), .step(echo_step),
    .up(a_majority == CODE_RAISES_AMPLITUDE),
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
  logic              tap_majority;
  logic signed [4:0] tap_value;
  logic              tap_done;
  logic              tap_step;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      first_follows  <= '0;
      second_follows <= '0;
    end else if (evaluate && function_select == FUNCTION_TAP && tap_probe != 2'd0) begin
      first_follows[tap_probe == PROBE_HIGH]  <= a_majority;
      second_follows[tap_probe == PROBE_HIGH] <= b_majority;
    end
  end

  // At least one position moves. With both, count_a holds two decisions a word.
  assign first_moves  = ^first_follows || !(^second_follows);
  assign second_moves = ^second_follows || !(^first_follows);
  assign tap_majority = (first_moves && second_moves) ? sum_majority : a_majority;

  assign tap_step = evaluate && function_select == FUNCTION_TAP && tap_probe == 2'd0 && !override_tap && tap_enable;

  sign_sign #(.WIDTH(5), .MINIMUM(-16), .MAXIMUM(15), .RESET_VALUE(0), .REVERSALS(REVERSALS)) tap_loop (
    .clk, .rst_n,
    .load(override_tap), .load_value(tap_override),
    .clear(begin_step), .step(tap_step),
    .up(tap_majority == TAP_UP_ON_MATCH),
    .value(tap_value), .done(tap_done)
  );

  always_comb begin
    if (function_select == FUNCTION_TAP && tap_probe == PROBE_LOW)       tap_code = 5'b10000;
    else if (function_select == FUNCTION_TAP && tap_probe == PROBE_HIGH) tap_code = 5'b01111;
    else                                                                 tap_code = tap_enable ? tap_value : 5'd0;
  end

  // Latency search: majority of each bit position against the run phase.
  // A position's count stops at 8, which is all the majority needs.
  logic [3:0]  position_count [16];
  logic [15:0] majority;
  logic [4:0]  score;
  logic [4:0]  best_score;
  logic [4:0]  best_candidate;
  logic        latency_found;

  for (genvar position = 0; position < 16; position++) begin : correlation
    assign majority[position] = position_count[position][3];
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
          if (received[position] == run_phase && !majority[position])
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
