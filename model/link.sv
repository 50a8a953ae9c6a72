// Two ends on one package

`timescale 1ps/1fs

module link
  import aucbidi_model_pkg::*;
(
  input  logic        rst_n_a,
  input  logic        rst_n_b,
  input  logic        reg_write_a,
  input  logic        reg_write_b,
  input  logic [7:0]  reg_address_a,
  input  logic [7:0]  reg_address_b,
  input  logic [31:0] reg_write_data_a,
  input  logic [31:0] reg_write_data_b,
  output logic [31:0] reg_read_data_a,
  output logic [31:0] reg_read_data_b,
  output logic        clk_word_a,
  output logic        clk_word_b,
  output logic        ready_a,
  output logic        ready_b,
  output logic        flag_a,
  output logic        flag_b
);

  logic loaded = 0;
  logic clk_ser_a = 0;
  logic clk_ser_b = 0;
  logic [8:0][47:0] launch_a, launch_b;
  int index_a, index_b;

  // Model knobs
  int seed = 1;
  int phase = 0;
  int latency_a = 0;
  int latency_b = 0;
  int rotation_a = 0;
  int rotation_b = 0;
  int stuck_a = -1;
  logic active_b = 0;
  logic absent_b = 0;
  real det_offset_a = 0.0;
  string trace_path = "";

  aucbidi_end end_a (
    .loaded, .end_index(index_a), .role_strap(1'b0), .clk_word(clk_word_a), .clk_ser(clk_ser_a), .rst_n(rst_n_a),
    .reg_write(reg_write_a), .reg_address(reg_address_a), .reg_write_data(reg_write_data_a),
    .reg_read_data(reg_read_data_a), .far_launch(launch_b), .launch(launch_a), .seed, .own_offset(0),
    .far_offset(phase), .rotation(rotation_a), .latency(latency_a), .stuck_lane(stuck_a), .force_prbs(1'b0),
    .absent(1'b0), .det_offset(det_offset_a), .ready(ready_a), .flag(flag_a)
  );

  aucbidi_end end_b (
    .loaded, .end_index(index_b), .role_strap(1'b1), .clk_word(clk_word_b), .clk_ser(clk_ser_b), .rst_n(rst_n_b),
    .reg_write(reg_write_b), .reg_address(reg_address_b), .reg_write_data(reg_write_data_b),
    .reg_read_data(reg_read_data_b), .far_launch(launch_a), .launch(launch_b), .seed, .own_offset(phase),
    .far_offset(0), .rotation(rotation_b), .latency(latency_b), .stuck_lane(-1), .force_prbs(active_b),
    .absent(absent_b), .det_offset(0.0), .ready(ready_b), .flag(flag_b)
  );

  function automatic int bounded(input string name, input int value, input int low, input int high);
    if (value < low || value > high) $fatal(1, "link: +%s=%0d out of %0d to %0d", name, value, low, high);
    return value;
  endfunction

  // Read the knobs and parameters, then start both ends' clocks, end B late by the phase
  initial begin
    string params_path;
    string params_b_path;
    int value;
    clk_word_a = 0;
    clk_word_b = 0;
    index_a = 0;
    index_b = 1;
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "link: +params=PATH is required");
    read_params(params_path, 0);
    if ($value$plusargs("params_b=%s", params_b_path)) read_params(params_b_path, 1);
    else copy_params(0, 1);
    if ($value$plusargs("seed=%d", value)) seed = value;
    if ($value$plusargs("phase=%d", value)) phase = bounded("phase", value, 0, GRID - 1);
    if ($value$plusargs("latency_a=%d", value)) latency_a = bounded("latency_a", value, 0, 31);
    if ($value$plusargs("latency_b=%d", value)) latency_b = bounded("latency_b", value, 0, 31);
    if ($value$plusargs("rotation_a=%d", value)) rotation_a = bounded("rotation_a", value, 0, 7);
    if ($value$plusargs("rotation_b=%d", value)) rotation_b = bounded("rotation_b", value, 0, 7);
    if ($value$plusargs("stuck_a=%d", value)) stuck_a = bounded("stuck_a", value, 0, 7);
    if ($value$plusargs("active_b=%d", value)) active_b = bounded("active_b", value, 0, 1) == 1;
    if ($value$plusargs("absent_b=%d", value)) absent_b = bounded("absent_b", value, 0, 1) == 1;
    void'($value$plusargs("det_offset_a=%g", det_offset_a));
    if ($test$plusargs("no_tap")) begin
      tap_step[0] = '{default: 0.0};
      tap_step[1] = '{default: 0.0};
    end
    void'($value$plusargs("trace=%s", trace_path));
    loaded = 1;

    fork
      begin
        #(CLOCK_START_PS);
        forever begin
          clk_ser_a = 1; clk_word_a = 1; #(4 * UI_PS);
          clk_ser_a = 0; #(4 * UI_PS);
          clk_ser_a = 1; clk_word_a = 0; #(4 * UI_PS);
          clk_ser_a = 0; #(4 * UI_PS);
        end
      end
      begin
        #(CLOCK_START_PS + phase * STEP_PS);
        forever begin
          clk_ser_b = 1; clk_word_b = 1; #(4 * UI_PS);
          clk_ser_b = 0; #(4 * UI_PS);
          clk_ser_b = 1; clk_word_b = 0; #(4 * UI_PS);
          clk_ser_b = 0; #(4 * UI_PS);
        end
      end
    join_none
  end

  // Training trace of end A lane 0, one row at each change
  int trace_file = 0;
  int trace_state = -1;
  int trace_lane_flag = -1;
  string trace_last = "";

  always @(posedge clk_word_a) begin
    if (trace_path != "") begin
      automatic string row;
      if (trace_file == 0) begin
        trace_file = $fopen(trace_path, "w");
        if (trace_file == 0) $fatal(1, "link: cannot write the trace %s", trace_path);
        $fdisplay(trace_file, "# time_ns state code tap_code trim_a trim_b flag lane_flag ready");
      end
      if (reg_address_a == 8'h01 && !reg_write_a) begin
        trace_state = int'(reg_read_data_a[3:0]);
        trace_lane_flag = int'(reg_read_data_a[8]);
      end
      row = $sformatf("%0d %0d %0d %0d %0d %0d %0d %0d", trace_state, end_a.code[0], $signed(end_a.tap_code[0]),
                      trim_value(end_a.trim_a[0]), trim_value(end_a.trim_b[0]), flag_a, trace_lane_flag, ready_a);
      if (row != trace_last) begin
        $fdisplay(trace_file, "%.3f %s", $realtime / 1000.0, row);
        $fflush(trace_file);
        trace_last = row;
      end
    end
  end

  // Close the trace with the last row at the end time
  final
    if (trace_file != 0) begin
      $fdisplay(trace_file, "%.3f %s", $realtime / 1000.0, trace_last);
      $fclose(trace_file);
    end

endmodule
