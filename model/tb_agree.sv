// Agreement testbench: one lane against the far-end bench source

`timescale 1ps/1fs

module tb_agree;
  import aucbidi_model_pkg::*;

  logic loaded = 0;
  logic clk_ser = 0;
  logic [7:0] tx_d = '0;
  logic [47:0] far_launch = '0;
  logic [4:0] code = 5'd16;
  logic signed [4:0] tap_code = '0;
  logic [5:0] trim_a = '0;
  logic [5:0] trim_b = '0;
  int sampled = -1;
  logic [47:0] launch;
  logic [7:0] rx_d;

  // Run settings
  string params_path;
  string out_path = "";
  int far_start = 143;
  int far_phase = 0;
  int bits = 290;
  int skip = 8;
  int sample_offset;
  bit sweep = 0;

  lane dut (
    .loaded, .end_index(0), .lane_index(0), .bench_source(1'b1), .clk_ser, .tx_d, .en(1'b1), .mute(1'b0), .rmute(1'b0), .force_prbs(1'b0), .absent(1'b0),
    .code, .tap_code, .trim_a, .trim_b, .seed(1), .mismatch(1'b0), .stuck_offset(0.0),
    .far_launch, .own_offset(0), .far_offset(far_phase), .sample_offset, .rotation(0), .latency(0),
    .sampled, .newest(-1), .clk_rx(1'b0), .launch, .rx_d
  );

  clock_buffer sampling (.end_index(0), .bench_source(1'b1));

  function automatic int signed_trim(input int value);
    if (value < -31 || value > 31) $fatal(1, "tb_agree: trim %0d out of -31 to 31", value);
    return value > 0 ? 32 + value : -value;
  endfunction

  // PRBS7 stream as +1 and -1
  function automatic void prbs7_symbols(input logic [6:0] seed, output real symbols [127]);
    /* verilator no_inline_task */
    logic [6:0] state = seed;
    foreach (symbols[i]) begin
      state = prbs7_next(state);
      symbols[i] = state[0] ? 1.0 : -1.0;
    end
  endfunction

  // Eye over every alignment of the two PRBS7 streams and every far phase
  task automatic sweep_alignments(input real near_symbols [127], input real far_symbols [127]);
    int far_delay = sample_offset >>> 4;
    int far_phase_index = sample_offset & (GRID - 1);
    real worst = 1e9;
    real best = -1e9;
    int worst_alignment = -1;
    int worst_phase = -1;
    for (int alignment = 0; alignment < 127; alignment++) begin
      for (int phase = 0; phase < GRID; phase++) begin
        int own_shift = phase + sample_offset;
        int own_delay = own_shift >>> 4;
        int own_phase = own_shift & (GRID - 1);
        real ones = 1e9;
        real zeros = -1e9;
        for (int q = 0; q < 127; q++) begin
          real level = sum_offset[0];
          for (int m = 0; m < TAPS; m++) begin
            int k = (q + alignment + own_delay - m + 127 * TAPS) % 127;
            int j = (q + far_delay - m + 127 * TAPS) % 127;
            level += near_symbols[k] * (dut.sum.own_pulse[own_phase][m] - dut.sum.replica_pulse[own_phase][m]);
            level += far_symbols[j] * dut.sum.far_pulse[far_phase_index][m];
          end
          if (far_symbols[q] > 0) ones = level < ones ? level : ones;
          else zeros = level > zeros ? level : zeros;
        end
        if (ones - zeros < worst) begin
          worst = ones - zeros;
          worst_alignment = alignment;
          worst_phase = phase;
        end
        if (ones - zeros > best) best = ones - zeros;
      end
    end
    $display("worst_alignment = %0d", worst_alignment);
    $display("worst_phase = %0d", worst_phase);
    $display("worst_eye_height_mv = %.4f", worst * 1e3);
    $display("best_eye_height_mv = %.4f", best * 1e3);
  endtask

  initial begin
    automatic real near_symbols [127];
    automatic real far_symbols [127];
    automatic int value;
    automatic int file = 0;
    automatic int last = -1;
    automatic int errors = 0;
    automatic int compared = 0;
    automatic real ones = 1e9;
    automatic real zeros = -1e9;
    automatic real silent_echo = 0.0;
    automatic logic [6:0] near_state = 7'h7F;
    automatic int near_bit = 0;

    // Read settings and parameters
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "tb_agree: +params=PATH is required");
    read_params(params_path, 0);
    copy_params(0, 1);
    if ($value$plusargs("code=%d", value)) begin
      if (value < 0 || value > 31) $fatal(1, "tb_agree: code %0d out of 0 to 31", value);
      code = 5'(value);
    end
    if ($value$plusargs("tap_code=%d", value)) begin
      if (value < -16 || value > 15) $fatal(1, "tb_agree: tap_code %0d out of -16 to 15", value);
      tap_code = 5'(value);
    end
    if ($value$plusargs("trim_a=%d", value)) trim_a = 6'(signed_trim(value));
    if ($value$plusargs("trim_b=%d", value)) trim_b = 6'(signed_trim(value));
    void'($value$plusargs("far_start=%d", far_start));
    void'($value$plusargs("far_phase=%d", far_phase));
    void'($value$plusargs("bits=%d", bits));
    void'($value$plusargs("skip=%d", skip));
    void'($value$plusargs("out=%s", out_path));
    sweep = $test$plusargs("sweep");
    if (far_phase < 0 || far_phase >= GRID) $fatal(1, "tb_agree: far_phase %0d out of 0 to 15", far_phase);
    if (far_start < 0 || bits < 1 || skip < 0) $fatal(1, "tb_agree: far_start, bits and skip must not be negative");
    loaded = 1;
    #1;
    sample_offset = sampling.sample_offset(dut.sum.far_step);
    void'($value$plusargs("sample=%d", sample_offset));
    if (sample_offset < 0 || sample_offset + far_phase >= 8 * GRID)
      $fatal(1, "tb_agree: sampling offset %0d grid points is outside 0 to 8 UI", sample_offset);
    $display("tb_agree: eye centre %.2f ps, sampling %0d grid points after the far edge", sampling.eye_centre, sample_offset);
    #1;

    prbs7_symbols(7'h7F, near_symbols);
    prbs7_symbols(7'h1D, far_symbols);

    // Rotate the far stream to start later in its period
    if ($value$plusargs("far_rotation=%d", value)) begin
      automatic real rotated [127];
      if (value < 0 || value > 126) $fatal(1, "tb_agree: far_rotation %0d out of 0 to 126", value);
      foreach (rotated[i]) rotated[i] = far_symbols[(i + value) % 127];
      far_symbols = rotated;
    end
    if (sweep) begin
      $display("tb_agree: sweeping 127 alignments and %0d phases", GRID);
      sweep_alignments(near_symbols, far_symbols);
      $finish;
    end
    if ($test$plusargs("echo")) begin
      $display("echo_mv = %.4f", dut.sum.worst_echo(1'b0) * 1e3);
      $display("echo_far_pad_mv = %.4f", dut.sum.worst_echo(1'b1) * 1e3);
      $finish;
    end

    if (out_path != "") begin
      file = $fopen(out_path, "w");
      if (file == 0) $fatal(1, "tb_agree: cannot write %s", out_path);
      $fdisplay(file, "# time_ps far_bit expected level_v decision");
    end

    // Near bit p leaves with lane index p + 8, far bit q with far index q + 8 + far_start
    #(CLOCK_START_PS - 2.0);
    forever begin
      automatic int edge_first;
      for (int i = 0; i < 8; i++) begin
        near_state = prbs7_next(near_state);
        tx_d[7 - i] = near_state[0];
      end
      edge_first = 8 + near_bit;
      begin
        automatic logic [15:0] batch;
        for (int i = 0; i < 8; i++) begin
          automatic int q = edge_first + i - 8 - far_start;
          batch[2 * i +: 2] = symbol_code(q < 0 ? 0 : int'(far_symbols[q % 127]));
        end
        far_launch = {32'(edge_first), batch};
      end
      clk_ser = 1;
      near_bit += 8;
      #(4 * UI_PS) clk_ser = 0;

      // Slice bits whose symbols are all known by now
      sampled = edge_first - 1;
      #1;
      for (int j = last + 1; j <= sampled; j++) begin
        automatic int q = j - 8 - far_start;
        automatic real level = dut.levels[j & (DECISIONS - 1)];
        automatic logic decision = dut.decisions[j & (DECISIONS - 1)];
        if (q < 0 && j >= 8 + TAPS + 8) silent_echo = magnitude(level) > silent_echo ? magnitude(level) : silent_echo;
        if (q >= 0 && q < skip + bits) begin
          automatic logic expected = far_symbols[q % 127] > 0;
          if (file != 0)
            $fdisplay(file, "%.4f %0d %0d %.9f %0d", (GRID * (q + far_start) + far_phase + sample_offset) * STEP_PS,
                      q, expected, level, decision);
          if (q >= skip) begin
            compared++;
            if (decision != expected) errors++;
            if (expected) ones = level < ones ? level : ones;
            else zeros = level > zeros ? level : zeros;
          end
        end
      end
      last = sampled;
      if (last - 8 - far_start >= skip + bits) break;
      #(4 * UI_PS - 1);
    end

    if (file != 0) $fclose(file);
    if (ones > 1e8 || zeros < -1e8) $fatal(1, "tb_agree: the window holds no ones or no zeros");
    $display("bits = %0d", compared);
    $display("bit_errors = %0d", errors);
    $display("eye_height_mv = %.4f", (ones - zeros) * 1e3);
    $display("silent_echo_mv = %.4f", silent_echo * 1e3);
    $finish;
  end

endmodule
