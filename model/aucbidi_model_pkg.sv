// Model parameters and shared arithmetic

`timescale 1ps/1fs

package aucbidi_model_pkg;

  // Grid
  localparam real UI_PS = 62.5;
  localparam int GRID = 16;
  localparam real STEP_PS = UI_PS / GRID;
  localparam int POINTS = 640;
  localparam int TAPS = POINTS / GRID + 1;
  localparam int HISTORY = 128;
  localparam int DECISIONS = 64;

  // Model constants
  localparam real SUM_INPUT_RANGE = 0.225;
  localparam real STUCK_OFFSET = 1.0;
  localparam real CLOCK_START_PS = 1000.0;
  localparam real DESERIALISER_PS = 2 * UI_PS;
  localparam int LATE_ECHO_POINTS = 24;
  localparam int MAX_TRIMS = 63;
  localparam int ENDS = 2;

  typedef real step_t [POINTS];
  typedef real pulse_t [GRID][TAPS];
  typedef real history_t [HISTORY];

  // Fitted parameters, one set for each end
  step_t pad_step [ENDS];
  step_t through_step [ENDS];
  step_t farend_step [ENDS];
  int replica_count [ENDS];
  int replica_codes [ENDS][32];
  step_t replica_steps [ENDS][32];
  int trim_count [ENDS];
  real trim_codes [ENDS][MAX_TRIMS];
  real trim_threshold [ENDS][MAX_TRIMS];
  real sum_gain [ENDS];
  real sum_pole [ENDS];
  real sum_offset [ENDS];
  real offset_sigma [ENDS];
  real buffer_delay [ENDS];
  real copy_delay [ENDS];
  real skew [ENDS];
  step_t tap_step [ENDS];
  real mute_symbol [ENDS];

  // Split a line at white space
  function automatic void split(input string line, output string tokens [$]);
    /* verilator no_inline_task */
    string word = "";
    tokens = {};
    for (int i = 0; i < line.len(); i++) begin
      byte character = line[i];
      if (character == " " || character == "\t" || character == "\n" || character == "\r") begin
        if (word.len() > 0) tokens.push_back(word);
        word = "";
      end else begin
        word = {word, string'(character)};
      end
    end
    if (word.len() > 0) tokens.push_back(word);
  endfunction

  // Accept a plain decimal or exponent number only, because atoreal reads garbage as zero
  function automatic bit is_number(input string text);
    /* verilator no_inline_task */
    int i = 0;
    int digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      int exponent = 0;
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; exponent++; end
      if (exponent == 0) return 0;
    end
    return i == text.len();
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic bit is_integer(input real value);
    return value == $floor(value);
  endfunction

  // Read one parameter file into the set of an end
  function automatic void read_params(input string path, input int slot);
    int file;
    int line_number = 0;
    string line;
    string tokens [$];
    real values [$];
    bit seen [string];
    bit have_step [32];
    step_t steps_by_code [32];
    real ui = 0.0;
    real grid = 0.0;
    real codes [$];
    real trims [$];
    real thresholds [$];
    string required [$] = '{"ui", "grid", "pad_step", "through_step", "replica_codes", "farend_step",
                            "sum_gain", "sum_pole", "sum_offset", "trim_codes", "trim_threshold",
                            "offset_sigma", "buffer_delay", "copy_delay", "skew", "tap_step",
                            "mute_symbol"};

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model parameters: cannot open %s", path);

    // Parse every line as a name, a count and exactly that many values
    while ($fgets(line, file) > 0) begin
      string name;
      int count;
      line_number++;
      split(line, tokens);
      if (tokens.size() == 0 || tokens[0][0] == "#") continue;
      name = tokens[0];
      if (tokens.size() < 2 || !is_number(tokens[1]) || !is_integer(tokens[1].atoreal()))
        $fatal(1, "model parameters: %s line %0d: no count after %s", path, line_number, name);
      count = int'(tokens[1].atoreal());
      if (count < 1 || tokens.size() != count + 2)
        $fatal(1, "model parameters: %s line %0d: %s says %0d values but has %0d", path, line_number,
               name, count, tokens.size() - 2);
      if (seen.exists(name)) $fatal(1, "model parameters: %s line %0d: %s given twice", path, line_number, name);
      seen[name] = 1;
      values = {};
      for (int i = 2; i < tokens.size(); i++) begin
        if (!is_number(tokens[i]))
          $fatal(1, "model parameters: %s line %0d: %s has a bad value '%s'", path, line_number, name, tokens[i]);
        values.push_back(tokens[i].atoreal());
      end

      // File the values under their name
      if (name.len() > 13 && name.substr(0, 12) == "replica_step_") begin
        string suffix = name.substr(13, name.len() - 1);
        int code;
        if (!is_number(suffix) || suffix[0] == "+" || suffix[0] == "-" || !is_integer(suffix.atoreal()))
          $fatal(1, "model parameters: %s line %0d: bad code in %s", path, line_number, name);
        code = int'(suffix.atoreal());
        if (code < 0 || code > 31) $fatal(1, "model parameters: %s line %0d: code %0d out of 0 to 31", path, line_number, code);
        if (count != POINTS) $fatal(1, "model parameters: %s line %0d: %s needs %0d values", path, line_number, name, POINTS);
        foreach (steps_by_code[code][n]) steps_by_code[code][n] = values[n];
        have_step[code] = 1;
        continue;
      end
      case (name)
        "pad_step", "through_step", "farend_step", "tap_step": begin
          if (count != POINTS) $fatal(1, "model parameters: %s line %0d: %s needs %0d values", path, line_number, name, POINTS);
          for (int n = 0; n < POINTS; n++) begin
            if (name == "pad_step") pad_step[slot][n] = values[n];
            else if (name == "through_step") through_step[slot][n] = values[n];
            else if (name == "tap_step") tap_step[slot][n] = values[n];
            else farend_step[slot][n] = values[n];
          end
        end
        "replica_codes": codes = values;
        "trim_codes": trims = values;
        "trim_threshold": thresholds = values;
        "ui", "grid", "sum_gain", "sum_pole", "sum_offset", "offset_sigma", "buffer_delay", "copy_delay",
        "skew", "mute_symbol": begin
          if (count != 1) $fatal(1, "model parameters: %s line %0d: %s needs 1 value", path, line_number, name);
          case (name)
            "ui": ui = values[0];
            "grid": grid = values[0];
            "sum_gain": sum_gain[slot] = values[0];
            "sum_pole": sum_pole[slot] = values[0];
            "sum_offset": sum_offset[slot] = values[0];
            "offset_sigma": offset_sigma[slot] = values[0];
            "buffer_delay": buffer_delay[slot] = values[0];
            "copy_delay": copy_delay[slot] = values[0];
            "mute_symbol": mute_symbol[slot] = values[0];
            default: skew[slot] = values[0];
          endcase
        end
        default: $fatal(1, "model parameters: %s line %0d: unknown name %s", path, line_number, name);
      endcase
    end
    $fclose(file);

    // Check that the set is complete and consistent
    foreach (required[i])
      if (!seen.exists(required[i])) $fatal(1, "model parameters: %s has no %s", path, required[i]);
    if (magnitude(ui - UI_PS * 1e-12) > 1e-16) $fatal(1, "model parameters: %s: ui %g, the model is built for %g", path, ui, UI_PS * 1e-12);
    if (grid != GRID) $fatal(1, "model parameters: %s: grid %g, the model is built for %0d", path, grid, GRID);
    if (sum_gain[slot] <= 0.0 || sum_pole[slot] <= 0.0 || offset_sigma[slot] < 0.0)
      $fatal(1, "model parameters: %s: sum_gain and sum_pole must be positive, offset_sigma not negative", path);
    if (codes.size() < 2 || codes.size() > 32) $fatal(1, "model parameters: %s: replica_codes needs 2 to 32 codes", path);
    replica_count[slot] = codes.size();
    foreach (codes[i]) begin
      int code = int'(codes[i]);
      if (!is_integer(codes[i]) || code < 0 || code > 31 || (i > 0 && codes[i] <= codes[i - 1]))
        $fatal(1, "model parameters: %s: replica_codes must be increasing whole codes from 0 to 31", path);
      if (!have_step[code]) $fatal(1, "model parameters: %s has no replica_step_%0d", path, code);
      have_step[code] = 0;
      replica_codes[slot][i] = code;
      replica_steps[slot][i] = steps_by_code[code];
    end
    foreach (have_step[code])
      if (have_step[code]) $fatal(1, "model parameters: %s: replica_step_%0d is not in replica_codes", path, code);
    if (trims.size() < 2 || trims.size() != thresholds.size())
      $fatal(1, "model parameters: %s: trim_codes and trim_threshold need the same count, 2 or more", path);
    trim_count[slot] = trims.size();
    foreach (trims[i]) begin
      if (!is_integer(trims[i]) || trims[i] < -31 || trims[i] > 31 || (i > 0 && trims[i] <= trims[i - 1]))
        $fatal(1, "model parameters: %s: trim_codes must be increasing whole codes from -31 to 31", path);
      trim_codes[slot][i] = trims[i];
      trim_threshold[slot][i] = thresholds[i];
    end
  endfunction

  // Copy one end's set to the other
  function automatic void copy_params(input int from, input int to);
    pad_step[to] = pad_step[from];
    through_step[to] = through_step[from];
    farend_step[to] = farend_step[from];
    replica_count[to] = replica_count[from];
    replica_codes[to] = replica_codes[from];
    replica_steps[to] = replica_steps[from];
    trim_count[to] = trim_count[from];
    trim_codes[to] = trim_codes[from];
    trim_threshold[to] = trim_threshold[from];
    sum_gain[to] = sum_gain[from];
    sum_pole[to] = sum_pole[from];
    sum_offset[to] = sum_offset[from];
    offset_sigma[to] = offset_sigma[from];
    buffer_delay[to] = buffer_delay[from];
    copy_delay[to] = copy_delay[from];
    skew[to] = skew[from];
    tap_step[to] = tap_step[from];
    mute_symbol[to] = mute_symbol[from];
  endfunction

  // Step index with the table's last point held
  function automatic int held(input int n);
    return n < POINTS ? n : POINTS - 1;
  endfunction

  // Largest level over every phase for periodic PRBS7 symbols
  function automatic real echo_worst(input pulse_t echo);
    /* verilator no_inline_task */
    logic [6:0] state = 7'h7F;
    real data [127];
    real worst = 0.0;
    foreach (data[i]) begin
      state = prbs7_next(state);
      data[i] = state[0] ? 1.0 : -1.0;
    end
    for (int k = 0; k < 127; k++) begin
      for (int f = 0; f < GRID; f++) begin
        real level = 0.0;
        for (int m = 0; m < TAPS; m++) level += data[(k - m + 127 * TAPS) % 127] * echo[f][m];
        if (magnitude(level) > worst) worst = magnitude(level);
      end
    end
    return worst;
  endfunction

  // Linear interpolation with the end segments carried on
  function automatic real interpolate(input real x, input real xs [MAX_TRIMS], input real ys [MAX_TRIMS], input int count);
    /* verilator no_inline_task */
    int i = 0;
    while (i < count - 2 && x > xs[i + 1]) i++;
    return ys[i] + (ys[i + 1] - ys[i]) * (x - xs[i]) / (xs[i + 1] - xs[i]);
  endfunction

  // Signed value of a sign-magnitude trim
  function automatic int trim_value(input logic [5:0] trim);
    return trim[5] ? int'(trim[4:0]) : -int'(trim[4:0]);
  endfunction

  // Symbol +1, 0 or -1 packed in two bits; the fourth code marks a muted driver, whose level the far end knows
  localparam logic [1:0] MUTED_CODE = 2'b10;

  function automatic logic [1:0] symbol_code(input int symbol);
    return symbol > 0 ? 2'b01 : (symbol < 0 ? 2'b11 : 2'b00);
  endfunction

  function automatic real symbol_value(input logic [1:0] code);
    return code == 2'b01 ? 1.0 : (code == 2'b11 ? -1.0 : 0.0);
  endfunction

  // PRBS7 x^7 + x^6 + 1, the bit shifted in is the output
  function automatic logic [6:0] prbs7_next(input logic [6:0] state);
    return {state[5:0], state[6] ^ state[5]};
  endfunction

  // Fixed-seed normal draw: splitmix64 on the seed and stream, then Box-Muller
  function automatic longint unsigned mix(input longint unsigned value);
    longint unsigned z = value + 64'h9E3779B97F4A7C15;
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    return z ^ (z >> 31);
  endfunction

  function automatic real gaussian(input int seed, input int stream);
    /* verilator no_inline_task */
    longint unsigned first = mix({32'(seed), 32'(stream)});
    longint unsigned second = mix(first);
    real uniform_1 = (real'(first >> 11) + 1.0) / 9007199254740992.0;
    real uniform_2 = real'(second >> 11) / 9007199254740992.0;
    return $sqrt(-2.0 * $ln(uniform_1)) * $cos(2.0 * 3.141592653589793 * uniform_2);
  endfunction

endpackage
