`timescale 1ps / 1ps

module frontend #(
  parameter int LATENCY = 2
) (
  input  logic        ck1g,
  input  logic [2:0]  boost,
  input  logic        cal,
  input  logic [107:0] codes,
  input  logic [4:0]  phase,
  input  logic        invert,
  input  logic        tune_run,
  input  logic        tune_cal,
  input  logic [8:0]  tune_trim,
  output logic        tune_cmp,
  output logic [23:0] d2g,
  output logic [15:0] sent,
  output logic        loaded,
  output int          phase_faults
);
  localparam int CODES = 8;
  localparam int SLICERS = 12;
  localparam int PHASE_MIN = -8;
  localparam int PHASE_MAX = 8;
  localparam int ROWS = PHASE_MAX - PHASE_MIN + 1;
  localparam int TAPS = 128;
  localparam int POINTS = 512;
  localparam int HISTORY = 256;
  localparam int COMPARATOR_SETTLE = 32;

  string path;
  int fd;
  int pre, post;
  real ui_ps, phase_step_ps, sampling_delay_ps, tune_null;
  string corner;

  real victim [CODES][ROWS][TAPS];
  real aggressor_a [CODES][ROWS][TAPS];
  real aggressor_b [CODES][ROWS][TAPS];
  real transfer_x [CODES][POINTS];
  real transfer_y [CODES][POINTS];
  int  transfer_n [CODES];
  real ctle_offset [CODES];
  real sigma [CODES];
  real sigma_cal [CODES];
  real slicer_offset [SLICERS];
  real slicer_step [SLICERS];
  real slicer_low [SLICERS];
  real slicer_high [SLICERS];

  // named failures of the table
  task automatic fail(string name, string detail);
    $display("frontend error %s: %s: %s", name, path, detail);
    $fatal(1, "frontend table rejected");
  endtask

  function automatic bit is_number(string token);
    int index = 0;
    int digits = 0;
    if (token.len() == 0) return 0;
    if (token[0] == "+" || token[0] == "-") index++;
    while (index < token.len() && token[index] >= "0" && token[index] <= "9") begin index++; digits++; end
    if (index < token.len() && token[index] == ".") begin
      index++;
      while (index < token.len() && token[index] >= "0" && token[index] <= "9") begin index++; digits++; end
    end
    if (digits == 0) return 0;
    if (index < token.len() && (token[index] == "e" || token[index] == "E")) begin
      index++;
      digits = 0;
      if (index < token.len() && (token[index] == "+" || token[index] == "-")) index++;
      while (index < token.len() && token[index] >= "0" && token[index] <= "9") begin index++; digits++; end
      if (digits == 0) return 0;
    end
    return index == token.len();
  endfunction

  task automatic next_token(output string token, input string wanted);
    int count;
    token = "";
    count = $fscanf(fd, "%s", token);
    if (count != 1 || token.len() == 0) fail("TABLE_SHORT", $sformatf("ends where '%s' was due", wanted));
  endtask

  task automatic expect_keyword(string keyword);
    string token;
    next_token(token, keyword);
    if (token != keyword) fail("TABLE_ORDER", $sformatf("'%s' expected, '%s' found", keyword, token));
  endtask

  task automatic read_real(output real value, input string what);
    string token;
    next_token(token, what);
    if (!is_number(token)) fail("TABLE_VALUE", $sformatf("%s is '%s', not a finite number", what, token));
    void'($sscanf(token, "%f", value));
    if (value - value != 0.0) fail("TABLE_VALUE", $sformatf("%s is '%s', not a finite number", what, token));
  endtask

  task automatic read_int(output int value, input string what);
    real number;
    read_real(number, what);
    value = int'(number);
    if (real'(value) != number) fail("TABLE_VALUE", $sformatf("%s is %g, not a whole number", what, number));
  endtask

  task automatic keyed_real(string keyword, output real value);
    expect_keyword(keyword);
    read_real(value, keyword);
  endtask

  task automatic keyed_int(string keyword, output int value);
    expect_keyword(keyword);
    read_int(value, keyword);
  endtask

  task automatic index_record(string keyword, int wanted);
    int found;
    keyed_int(keyword, found);
    if (found != wanted) fail("TABLE_ORDER", $sformatf("%s %0d expected, %s %0d found", keyword, wanted, keyword, found));
  endtask

  task automatic read_cursors(string name, int code);
    real value;
    expect_keyword(name);
    for (int row = 0; row < ROWS; row++) begin
      index_record("phase", row + PHASE_MIN);
      for (int tap = 0; tap <= pre + post; tap++) begin
        read_real(value, $sformatf("code %0d %s phase %0d cursor %0d", code, name, row + PHASE_MIN, tap - pre));
        if (name == "victim") victim[code][row][tap] = value;
        else if (name == "aggressor_a") aggressor_a[code][row][tap] = value;
        else aggressor_b[code][row][tap] = value;
      end
    end
  endtask

  task automatic load(string file);
    string line;
    string token;
    int version, count, value;
    real number, noise, wander;
    path = file;
    fd = $fopen(path, "r");
    if (fd == 0) fail("TABLE_MISSING", "cannot be opened");
    if ($fgets(line, fd) == 0) fail("TABLE_SHORT", "empty");
    if (line.len() == 0 || line[0] != "#") fail("TABLE_ORDER", "the first line is not the generator's comment");

    keyed_int("pam4rx_frontend", version);
    if (version != 2) fail("TABLE_SHAPE", $sformatf("format %0d, not 2", version));
    expect_keyword("corner");
    next_token(corner, "corner");
    keyed_real("ui_ps", ui_ps);
    keyed_real("phase_step_ps", phase_step_ps);
    keyed_int("phase_min", value);
    if (value != PHASE_MIN) fail("TABLE_SHAPE", $sformatf("phase_min %0d, not %0d", value, PHASE_MIN));
    keyed_int("phase_max", value);
    if (value != PHASE_MAX) fail("TABLE_SHAPE", $sformatf("phase_max %0d, not %0d", value, PHASE_MAX));
    keyed_int("pre", pre);
    keyed_int("post", post);
    if (pre < 0 || post < 0 || pre + post + 1 > TAPS || pre + post + 1 > HISTORY)
      fail("TABLE_SHAPE", $sformatf("pre %0d and post %0d do not fit %0d taps", pre, post, TAPS));
    keyed_int("codes", value);
    if (value != CODES) fail("TABLE_SHAPE", $sformatf("%0d codes, not %0d", value, CODES));
    keyed_int("slicers", value);
    if (value != SLICERS) fail("TABLE_SHAPE", $sformatf("%0d slicers, not %0d", value, SLICERS));
    keyed_real("sampling_delay_ps", sampling_delay_ps);
    keyed_real("tune_null", tune_null);

    for (int code = 0; code < CODES; code++) begin
      index_record("code", code);
      keyed_real("centre_ps", number);
      keyed_real("dc_gain", number);
      keyed_real("offset_mv", ctle_offset[code]);
      keyed_real("noise_mv", noise);
      keyed_real("wander_mv", wander);
      if (noise < 0 || wander < 0) fail("TABLE_VALUE", $sformatf("code %0d noise or wander below zero", code));
      sigma[code] = $sqrt(noise * noise + wander * wander);
      sigma_cal[code] = noise;
      keyed_int("transfer", count);
      if (count < 2 || count > POINTS) fail("TABLE_SHAPE", $sformatf("code %0d transfer of %0d points", code, count));
      transfer_n[code] = count;
      for (int point = 0; point < count; point++) begin
        read_real(transfer_x[code][point], $sformatf("code %0d transfer x %0d", code, point));
        read_real(transfer_y[code][point], $sformatf("code %0d transfer y %0d", code, point));
        if (point > 0 && transfer_x[code][point] <= transfer_x[code][point - 1])
          fail("TABLE_ORDER", $sformatf("code %0d transfer x does not rise at point %0d", code, point));
      end
      read_cursors("victim", code);
      read_cursors("aggressor_a", code);
      read_cursors("aggressor_b", code);
    end

    for (int slicer = 0; slicer < SLICERS; slicer++) begin
      index_record("slicer", slicer);
      keyed_real("offset_mv", slicer_offset[slicer]);
      keyed_real("step_mv", slicer_step[slicer]);
      keyed_real("low_mv", slicer_low[slicer]);
      keyed_real("high_mv", slicer_high[slicer]);
      if (slicer_step[slicer] <= 0 || slicer_low[slicer] >= slicer_high[slicer])
        fail("TABLE_VALUE", $sformatf("slicer %0d has no rising range", slicer));
    end
    expect_keyword("end");
    if ($fscanf(fd, "%s", token) == 1) fail("TABLE_ORDER", $sformatf("'%s' after end", token));
    $fclose(fd);
  endtask

  // noise
  longint unsigned random_state;

  function automatic real uniform();
    random_state ^= random_state >> 12;
    random_state ^= random_state << 25;
    random_state ^= random_state >> 27;
    return (real'((random_state * 64'h2545F4914F6CDD1D) >> 11) + 1.0) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
  endfunction

  // far end and aggressors
  logic [6:0]  victim_state = 7'h7F;
  logic [8:0]  state_a = 9'h1A5;
  logic [10:0] state_b = 11'h4D3;
  int levels_victim [HISTORY];
  int levels_a [HISTORY];
  int levels_b [HISTORY];
  int newest = -1;

  function automatic int gray(bit msb, bit lsb);
    case ({msb, lsb})
      2'b00: return -3;
      2'b01: return -1;
      2'b11: return 1;
      default: return 3;
    endcase
  endfunction

  task automatic launch();
    bit first, second;
    newest++;
    first = victim_state[6] ^ victim_state[5];
    victim_state = {victim_state[5:0], first};
    second = victim_state[6] ^ victim_state[5];
    victim_state = {victim_state[5:0], second};
    levels_victim[newest % HISTORY] = invert ? -gray(first, second) : gray(first, second);
    first = state_a[8] ^ state_a[4];
    state_a = {state_a[7:0], first};
    second = state_a[8] ^ state_a[4];
    state_a = {state_a[7:0], second};
    levels_a[newest % HISTORY] = gray(first, second);
    first = state_b[10] ^ state_b[8];
    state_b = {state_b[9:0], first};
    second = state_b[10] ^ state_b[8];
    state_b = {state_b[9:0], second};
    levels_b[newest % HISTORY] = gray(first, second);
  endtask

  function automatic real compress(int code, real x);
    int low = 0;
    int high = transfer_n[code] - 1;
    if (x <= transfer_x[code][0]) return transfer_y[code][0];
    if (x >= transfer_x[code][high]) return transfer_y[code][high];
    while (high - low > 1) begin
      int middle = (low + high) / 2;
      if (transfer_x[code][middle] <= x) low = middle;
      else high = middle;
    end
    return transfer_y[code][low] + (x - transfer_x[code][low])
           * (transfer_y[code][high] - transfer_y[code][low]) / (transfer_x[code][high] - transfer_x[code][low]);
  endfunction

  // symbol `symbol` sampled with the inputs as they stand
  function automatic real sample(int symbol);
    int code = int'(boost);
    int row = int'($signed(phase)) - PHASE_MIN;
    real linear = 0.0;
    real crosstalk = 0.0;
    // the shorted input carries no data, so no wander either
    if (cal) return ctle_offset[code] + sigma_cal[code] * gaussian();
    for (int tap = 0; tap <= pre + post; tap++) begin
      int from = symbol + pre - tap;
      int slot = from % HISTORY;
      if (from < 0) continue;
      linear += victim[code][row][tap] * levels_victim[slot];
      crosstalk += aggressor_a[code][row][tap] * levels_a[slot] + aggressor_b[code][row][tap] * levels_b[slot];
    end
    return compress(code, linear) + crosstalk + ctle_offset[code] + sigma[code] * gaussian();
  endfunction

  function automatic bit decide(int slicer, real voltage);
    real trip = slicer_offset[slicer] + real'($signed(codes[9 * slicer +: 9])) * slicer_step[slicer];
    if (trip < slicer_low[slicer]) trip = slicer_low[slicer];
    if (trip > slicer_high[slicer]) trip = slicer_high[slicer];
    return voltage > trip;
  endfunction

  function automatic logic [1:0] gray_bits(int level);
    case (level)
      -3: return 2'b00;
      -1: return 2'b01;
      1: return 2'b11;
      3: return 2'b10;
      default: return 2'bxx;
    endcase
  endfunction

  // eight symbols each half period of ck1g, out after LATENCY half periods
  logic [23:0] words [LATENCY + 1];
  logic [15:0] truths [LATENCY + 1];

  task automatic half_period();
    logic [23:0] word = '0;
    logic [15:0] truth = '0;
    // a CTLE whose loop is off or held gives no usable output
    bit silent = !tune_run || tune_cal;
    if (int'($signed(phase)) < PHASE_MIN || int'($signed(phase)) > PHASE_MAX) begin
      phase_faults++;
      $display("frontend error PHASE_RANGE: phase code %0d at %0t", $signed(phase), $time);
    end
    for (int index = 0; index < 8; index++) begin
      int symbol;
      real voltage;
      int position = (index / 4) * 12 + (index % 4) * 3;
      launch();
      symbol = newest - pre;
      if (int'($signed(phase)) >= PHASE_MIN && int'($signed(phase)) <= PHASE_MAX) begin
        voltage = sample(symbol);
        for (int j = 0; j < 3; j++) word[position + j] = !silent && decide(position % 12 + j, voltage);
      end
      truth[15 - 2 * index -: 2] = symbol < 0 ? 2'b00 : gray_bits(levels_victim[symbol % HISTORY]);
    end
    for (int stage = LATENCY; stage > 0; stage--) begin
      words[stage] = words[stage - 1];
      truths[stage] = truths[stage - 1];
    end
    words[0] = word;
    truths[0] = truth;
    d2g = words[LATENCY];
    sent = truths[LATENCY];
  endtask

  initial begin
    int seed;
    seed = 1;
    loaded = 0;
    phase_faults = 0;
    d2g = '0;
    sent = '0;
    for (int stage = 0; stage <= LATENCY; stage++) begin
      words[stage] = '0;
      truths[stage] = '0;
    end
    for (int slot = 0; slot < HISTORY; slot++) begin
      levels_victim[slot] = 0;
      levels_a[slot] = 0;
      levels_b[slot] = 0;
    end
    void'($value$plusargs("seed=%d", seed));
    random_state = 64'h9E3779B97F4A7C15 ^ longint'(seed);
    if ($value$plusargs("table=%s", path)) begin
      load(path);
      loaded = 1;
    end
  end

  // the loop's comparator keeps its old state until its inputs have been still for COMPARATOR_SETTLE cycles.
  // +tune_swing moves the null up by that much on odd passes and down on even ones, as a replica with a large
  // offset does.
  logic [10:0] comparator_inputs = '0;
  int quiet = 0;
  logic held = 1'b0;
  int tune_passes = 0;
  real tune_swing = 0.0;
  real null_now;

  initial begin
    tune_cmp = 1'b0;
    void'($value$plusargs("tune_swing=%f", tune_swing));
  end

  always @(posedge ck1g) begin
    #100;
    if (tune_cal && !held) tune_passes++;
    held = tune_cal;
    if ({tune_run, tune_cal, tune_trim} !== comparator_inputs) begin
      comparator_inputs = {tune_run, tune_cal, tune_trim};
      quiet = 0;
    end else if (quiet < COMPARATOR_SETTLE) quiet++;
    null_now = tune_passes % 2 != 0 ? tune_null + tune_swing : tune_null - tune_swing;
    if (quiet == COMPARATOR_SETTLE) tune_cmp = loaded && tune_cal && real'($signed(tune_trim)) < null_now;
  end

  // d2g changes 250 ps after each ck1g edge, in the middle of the capture window
  always @(ck1g) begin
    if (loaded) begin
      #250;
      half_period();
    end
  end
endmodule
