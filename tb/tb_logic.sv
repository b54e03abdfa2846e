`timescale 1ps / 1ps

module tb_logic;
  localparam int HALF = 500;
  localparam logic [7:0] CTRL = 8'h00;
  localparam logic [7:0] STATUS = 8'h04;
  localparam logic [7:0] BOOST = 8'h08;
  localparam logic [7:0] TIMEOUT = 8'h0C;
  localparam logic [7:0] PHASE = 8'h10;
  localparam logic [7:0] ERRCNT = 8'h14;
  localparam logic [7:0] SYMCNT = 8'h18;
  localparam logic [7:0] TRAIN_CYCLES = 8'h1C;
  localparam logic [7:0] MARGIN = 8'h20;
  localparam logic [7:0] THR = 8'h40;
  localparam logic [7:0] TUNE = 8'h70;
  localparam int MAPPED = 29;
  localparam int LONG_RUN = 102400;

  logic ck1g = 1'b0;
  logic rst_n = 1'b0;
  logic invert = 1'b0;
  logic replaying = 1'b0;
  logic [23:0] d2g;
  logic [23:0] d2g_model;
  logic [23:0] d2g_replay = '0;
  logic [15:0] sent;
  logic loaded;
  int phase_faults;

  logic psel = 1'b0;
  logic penable = 1'b0;
  logic pwrite = 1'b0;
  logic [7:0] paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic pready;
  logic pslverr;

  logic [31:0] data;
  logic [15:0] symbol_errors;
  logic lock;
  logic [2:0] boost;
  logic cal;
  logic [107:0] codes;
  logic [4:0] phase;
  logic tune_run;
  logic tune_cal;
  logic [8:0] tune_trim;
  logic tune_cmp;

  always #HALF ck1g = ~ck1g;

  frontend model (
    .ck1g        (ck1g),
    .boost       (boost),
    .cal         (cal),
    .codes       (codes),
    .phase       (phase),
    .invert      (invert),
    .tune_run    (tune_run),
    .tune_cal    (tune_cal),
    .tune_trim   (tune_trim),
    .tune_cmp    (tune_cmp),
    .d2g         (d2g_model),
    .sent        (sent),
    .loaded      (loaded),
    .phase_faults(phase_faults)
  );

  assign d2g = replaying ? d2g_replay : d2g_model;

  rx_logic dut (
    .ck1g         (ck1g),
    .rst_n        (rst_n),
    .d2g          (d2g),
    .data         (data),
    .symbol_errors(symbol_errors),
    .lock         (lock),
    .psel         (psel),
    .penable      (penable),
    .pwrite       (pwrite),
    .paddr        (paddr),
    .pwdata       (pwdata),
    .prdata       (prdata),
    .pready       (pready),
    .pslverr      (pslverr),
    .boost        (boost),
    .cal          (cal),
    .codes        (codes),
    .phase        (phase),
    .tune_run     (tune_run),
    .tune_cal     (tune_cal),
    .tune_trim    (tune_trim),
    .tune_cmp     (tune_cmp)
  );

  // a standalone generator for the comparison with the model's sequence
  logic [31:0] generated;

  prbs7_gen generator (
    .ck   (ck1g),
    .rst_n(rst_n),
    .load (1'b0),
    .seed (7'h7F),
    .bits (generated)
  );

  string name;
  int failures = 0;
  real released_at;

  task automatic check(bit condition, string what);
    if (!condition) begin
      failures++;
      $display("check failed: %s", what);
    end
  endtask

  task automatic finish_case();
    check(phase_faults == 0, $sformatf("%0d half periods with an illegal phase code", phase_faults));
    if (failures == 0) $display("case %s pass", name);
    else $display("case %s fail: %0d checks", name, failures);
    $finish;
  endtask

  // apb, driven on the falling edge
  task automatic apb(input logic write, input logic [7:0] address, input logic [31:0] value,
                     output logic [31:0] read, output logic error);
    @(negedge ck1g);
    psel = 1'b1;
    penable = 1'b0;
    pwrite = write;
    paddr = address;
    pwdata = value;
    @(negedge ck1g);
    penable = 1'b1;
    #1;
    read = prdata;
    error = pslverr;
    check(pready === 1'b1, "pready high in the access phase");
    @(posedge ck1g);
    #1;
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
  endtask

  task automatic write_register(input logic [7:0] address, input logic [31:0] value);
    logic [31:0] ignored;
    logic error;
    apb(1'b1, address, value, ignored, error);
    check(!error, $sformatf("no pslverr on a write to %02h", address));
  endtask

  task automatic read_register(input logic [7:0] address, output logic [31:0] value);
    logic error;
    apb(1'b0, address, '0, value, error);
    check(!error, $sformatf("no pslverr on a read of %02h", address));
  endtask

  task automatic reset();
    rst_n = 1'b0;
    repeat (4) @(posedge ck1g);
    #100;
    rst_n = 1'b1;
    released_at = $realtime;
    repeat (4) @(posedge ck1g);
  endtask

  // status fields
  function automatic bit busy_of(logic [31:0] status); return status[0]; endfunction
  function automatic bit done_of(logic [31:0] status); return status[1]; endfunction
  function automatic bit fail_of(logic [31:0] status); return status[2]; endfunction
  function automatic bit lock_of(logic [31:0] status); return status[3]; endfunction
  function automatic bit none_eligible_of(logic [31:0] status); return status[4]; endfunction
  function automatic int cause_of(logic [31:0] status); return int'(status[10:8]); endfunction
  function automatic int step_of(logic [31:0] status); return int'(status[15:12]); endfunction

  // fields of a MARGIN register
  function automatic int margin_of(logic [31:0] value); return int'(value[8:0]); endfunction
  function automatic int width_of(logic [31:0] value); return int'(value[28:24]); endfunction

  // ranking when none is eligible: the larger width, then the larger margin, the lower code on a tie
  function automatic bit ahead(int width, int margin, int best_width, int best_margin);
    return width > best_width || (width == best_width && margin > best_margin);
  endfunction

  function automatic string cause_name(int cause);
    case (cause)
      0: return "NONE";
      1: return "CAL_RANGE";
      2: return "NO_LOCK";
      3: return "NO_EDGE";
      4: return "VERIFY";
      5: return "TIMEOUT";
      6: return "TUNE_RANGE";
      default: return "UNKNOWN";
    endcase
  endfunction

  function automatic string step_name(int step);
    case (step)
      0: return "idle";
      1: return "calibrate";
      2: return "settle";
      3: return "level";
      4: return "place";
      5: return "lock";
      6: return "search";
      7: return "centre";
      8: return "width";
      9: return "apply";
      10: return "relock";
      11: return "verify";
      12: return "done";
      13: return "failed";
      14: return "tune";
      default: return "unknown";
    endcase
  endfunction

  int trace = 0;
  logic [3:0] traced_state = 4'hF;
  logic [2:0] traced_boost = 3'd0;

  // training trace: a row at each change of step or code, and a row with a code's margin once its width is checked
  always @(posedge ck1g)
    if (trace != 0 && (dut.sequencer.state != traced_state || dut.sequencer.boost != traced_boost)) begin
      if (traced_state == 4'd8)
        $fdisplay(trace, "%0.4f,measured,%0d,%0d,%0d", ($realtime - released_at) / 1e6, traced_boost,
                  dut.sequencer.margin[traced_boost], dut.sequencer.eligible[traced_boost]);
      traced_state = dut.sequencer.state;
      traced_boost = dut.sequencer.boost;
      $fdisplay(trace, "%0.4f,%s,%0d,,", ($realtime - released_at) / 1e6, step_name(int'(traced_state)), traced_boost);
    end

  // each code's trims as its calibration ends; rx_logic keeps the last set and the winner's
  logic [8:0] calibrated_trims [8][12];
  logic [3:0] calibrating_state = 4'd0;

  always @(posedge ck1g) begin
    if (calibrating_state == 4'd1 && dut.sequencer.state == 4'd2)
      for (int slicer = 0; slicer < 12; slicer++) calibrated_trims[dut.sequencer.boost][slicer] = dut.sequencer.trim[slicer];
    calibrating_state = dut.sequencer.state;
  end

  // the loop's tuning in each training: the passes, each pass's code, and the trim when the series switches first
  // open. tune_run must be low through the first pass, rise as it ends and stay high through the others.
  int tune_passes = 0;
  int pass_codes [4];
  int tuned_trim = -1;
  bit calibrated = 1'b0;
  int run_faults = 0;
  logic tune_cal_before = 1'b0;
  logic tune_run_before = 1'b0;

  always @(negedge ck1g) begin
    if (tune_cal && !tune_cal_before) tune_passes++;
    if (!tune_cal && tune_cal_before && tune_passes >= 1 && tune_passes <= 4)
      pass_codes[tune_passes - 1] = int'($signed(tune_trim));
    if (tune_cal && tune_run != (tune_passes > 1)) run_faults++;
    if (tune_run && !tune_run_before && !(tune_cal_before && !tune_cal && tune_passes == 1)) run_faults++;
    if (!tune_run && tune_run_before && rst_n && tune_passes != 0) run_faults++;
    if (cal && !calibrated) begin
      calibrated = 1'b1;
      tuned_trim = int'($signed(tune_trim));
      check(tune_run && !tune_cal, "the loop runs and is not held when calibration starts");
    end
    tune_cal_before = tune_cal;
    tune_run_before = tune_run;
  end

  // TIMEOUT is written once STATUS reports the step timeout_at, when that is given
  task automatic train(output logic [31:0] status, output real train_us, input int timeout_at = -1,
                       input int timeout = 0);
    real started;
    int polls = 0;
    bit written = 1'b0;
    tune_passes = 0;
    pass_codes = '{default: 0};
    foreach (calibrated_trims[code, slicer]) calibrated_trims[code][slicer] = '0;
    tuned_trim = -1;
    calibrated = 1'b0;
    run_faults = 0;
    write_register(CTRL, 32'h1);
    started = $realtime;
    do begin
      repeat (64) @(posedge ck1g);
      read_register(STATUS, status);
      polls++;
      if (!written && busy_of(status) && step_of(status) == timeout_at) begin
        write_register(TIMEOUT, 32'(timeout));
        written = 1'b1;
      end
    end while (busy_of(status) && polls < 4000);
    check(!busy_of(status), "training ends within 256 us");
    check(timeout_at < 0 || written, $sformatf("TIMEOUT written at the %s step", step_name(timeout_at)));
    train_us = ($realtime - started) / 1e6;
    $display("train status %s cause %s step %s none_eligible %0d boost %0d tune %0d at %0.2f us",
             done_of(status) ? "done" : fail_of(status) ? "fail" : "busy", cause_name(cause_of(status)),
             step_name(step_of(status)), none_eligible_of(status), boost, $signed(tune_trim), train_us);
  endtask

  // four passes, and the trim within a code of the comparator's null before calibration starts
  task automatic expect_tuned();
    int nearest = int'($floor(model.tune_null + 0.5));
    $display("tune: %0d passes, trim %0d at the start of calibration, null %0.2f", tune_passes, tuned_trim,
             model.tune_null);
    check(tune_passes == 4, "four tuning passes");
    check(calibrated, "calibration started");
    check(tuned_trim >= nearest - 1 && tuned_trim <= nearest + 1, "the loop's trim at its null");
    check(run_faults == 0, $sformatf("tune_run low in the first pass and high in the others (%0d faults)", run_faults));
    check(tune_run && !tune_cal, "the loop keeps running after training and is not held");
  endtask

  // the largest trim below a null, as the search finds it
  function automatic int trim_below(real null_point);
    int trim = int'($ceil(null_point)) - 1;
    return trim < -256 ? -256 : trim > 255 ? 255 : trim;
  endfunction

  task automatic report_training(logic [31:0] status, real train_us);
    logic [31:0] value;
    logic [2:0] trained;
    string line;
    trained = boost;
    $display("result status %s", done_of(status) ? "done" : fail_of(status) ? "fail" : "busy");
    $display("result cause %s", cause_name(cause_of(status)));
    $display("result none_eligible %0d", none_eligible_of(status));
    $display("result boost %0d", trained);
    $display("result phase %0d", $signed(phase));
    $display("result tune %0d", $signed(tune_trim));
    line = "result codes";
    for (int slicer = 0; slicer < 12; slicer++) line = {line, $sformatf(" %0d", $signed(codes[9 * slicer +: 9]))};
    $display("%s", line);
    line = "result thresholds";
    for (int slicer = 0; slicer < 12; slicer++) begin
      read_register(THR + 8'(4 * slicer), value);
      line = {line, $sformatf(" %0d", $signed(value[19:10]))};
    end
    $display("%s", line);
    for (int slicer = 0; slicer < 12; slicer++) begin
      read_register(THR + 8'(4 * slicer), value);
      check(value[8:0] == calibrated_trims[trained][slicer], $sformatf("THR[%0d] reads the applied code's trim", slicer));
    end
    for (int code = 0; code < 8; code++) begin
      line = $sformatf("result trims %0d", code);
      for (int slicer = 0; slicer < 12; slicer++) line = {line, $sformatf(" %0d", $signed(calibrated_trims[code][slicer]))};
      $display("%s", line);
    end
    for (int code = 0; code < 8; code++) begin
      read_register(MARGIN + 8'(4 * code), value);
      $display("result margin %0d %0d %0d %0d", code, value[8:0], value[16], value[17]);
      $display("result width %0d %0d", code, width_of(value));
    end
    read_register(TRAIN_CYCLES, value);
    $display("result cycles %0d", value);
    $display("result train_us %0.3f", train_us);
  endtask

  // the bench's own compare of data with the symbols sent, independent of rx_logic's checker
  logic [15:0] sent_earlier;
  logic [31:0] expected_words [8];
  int comparing = 0;
  int latency = -1;
  int compared_symbols = 0;
  int compare_errors = 0;

  always @(negedge ck1g) sent_earlier <= sent;

  always @(posedge ck1g) begin
    for (int stage = 7; stage > 0; stage--) expected_words[stage] <= expected_words[stage - 1];
    expected_words[0] <= {sent_earlier, sent};
    if (comparing != 0 && latency >= 0) begin
      for (int symbol = 0; symbol < 16; symbol++)
        if (data[31 - 2 * symbol -: 2] != expected_words[latency][31 - 2 * symbol -: 2]) compare_errors++;
      compared_symbols += 16;
    end
  end

  task automatic align();
    int clean [8];
    for (int stage = 0; stage < 8; stage++) clean[stage] = 0;
    repeat (32) begin
      @(posedge ck1g);
      #1;
      for (int stage = 0; stage < 8; stage++) if (data == expected_words[stage]) clean[stage]++;
    end
    latency = -1;
    for (int stage = 7; stage >= 0; stage--) if (clean[stage] == 32) latency = stage;
    check(latency >= 0, "data matches the symbols sent at some latency");
  endtask

  task automatic run_long(output int symbols);
    logic [31:0] errors;
    logic [31:0] counted;
    logic [31:0] status;
    write_register(CTRL, 32'h2);
    align();
    compared_symbols = 0;
    compare_errors = 0;
    comparing = 1;
    repeat (LONG_RUN / 16 + 1) @(posedge ck1g);
    comparing = 0;
    read_register(ERRCNT, errors);
    read_register(SYMCNT, counted);
    read_register(STATUS, status);
    symbols = compared_symbols;
    $display("long run: %0d symbols compared by the bench with %0d errors; ERRCNT %0d over SYMCNT %0d, lock %0d",
             compared_symbols, compare_errors, errors, counted, lock_of(status));
    check(compare_errors == 0, "no error in the bench's own compare");
    check(compared_symbols >= LONG_RUN, "the bench compared the whole run");
    check(errors == 0, "ERRCNT is zero after the long run");
    check(counted >= LONG_RUN, "SYMCNT covers the long run");
    check(lock_of(status), "the checker stays locked");
  endtask

  // done, and the code applied is the tallest eligible one, or the widest of all when none is eligible
  task automatic expect_widest(logic [31:0] status, output int eligible_count);
    logic [31:0] value;
    int tallest_eligible = -1;
    int widest = -1;
    int widest_margin = -1;
    int applied = -1;
    int applied_width = -1;
    bit applied_eligible = 1'b0;
    eligible_count = 0;
    check(done_of(status) && !fail_of(status), "training done");
    check(cause_of(status) == 0, "no cause");
    for (int code = 0; code < 8; code++) begin
      read_register(MARGIN + 8'(4 * code), value);
      if (value[16]) eligible_count++;
      check(!value[16] || width_of(value) >= 12, $sformatf("code %0d eligible with %0d steps", code, width_of(value)));
      check(width_of(value) <= 16, $sformatf("code %0d no wider than the phase range", code));
      if (value[16] && margin_of(value) > tallest_eligible) tallest_eligible = margin_of(value);
      if (value[17] && ahead(width_of(value), margin_of(value), widest, widest_margin)) begin
        widest = width_of(value);
        widest_margin = margin_of(value);
      end
      if (code == int'(boost)) begin
        applied = margin_of(value);
        applied_width = width_of(value);
        applied_eligible = value[16];
        check(value[17] == 1'b1, "the applied code locked");
        check(value[8:0] != 0, "the applied code has a margin");
      end
    end
    check(none_eligible_of(status) == (eligible_count == 0), "STATUS says whether any code was eligible");
    check(applied_eligible == (eligible_count > 0), "the applied code is eligible unless none is");
    $display("trained: %0d eligible, code %0d applied with a margin of %0d LSB and %0d phase steps", eligible_count,
             boost, applied, applied_width);
    if (eligible_count > 0) check(applied == tallest_eligible, "the applied code is the tallest eligible one");
    else
      check(applied_width == widest && applied == widest_margin, "with none eligible, the applied code is the widest");
  endtask

  task automatic expect_trained(logic [31:0] status);
    int eligible_count;
    expect_widest(status, eligible_count);
    check(eligible_count > 0 && !none_eligible_of(status), "an eligible code applied");
  endtask

  task automatic expect_failure(logic [31:0] status, int cause, int step);
    check(fail_of(status) && !done_of(status), "training failed");
    check(cause_of(status) == cause, $sformatf("cause %s, not %s", cause_name(cause), cause_name(cause_of(status))));
    check(step_of(status) == step, $sformatf("stopped at %s, not %s", step_name(step), step_name(step_of(status))));
    check(cal == 1'b0, "the series switches closed again");
    check(tune_cal == 1'b0, "the loop no longer held");
  endtask

  // cases
  task automatic run_registers();
    logic [31:0] value;
    logic error;
    logic [31:0] resets [MAPPED];
    for (int word = 0; word < MAPPED; word++) resets[word] = '0;
    resets[3] = 32'd4096;
    reset();
    for (int word = 0; word < MAPPED; word++) begin
      read_register(8'(4 * word), value);
      check(value == resets[word], $sformatf("register %02h resets to %h, reads %h", 4 * word, resets[word], value));
    end

    write_register(BOOST, 32'h5);
    read_register(BOOST, value);
    check(value == 32'h5 && boost == 3'd5, "BOOST written and driven");
    write_register(TIMEOUT, 32'hABCD1234);
    read_register(TIMEOUT, value);
    check(value == 32'h1234, "TIMEOUT keeps 16 bits");
    write_register(PHASE, 32'h1D);
    read_register(PHASE, value);
    check(value == 32'h1D && $signed(phase) == -3, "PHASE written and driven");
    write_register(PHASE, 32'd12);
    read_register(PHASE, value);
    check(value == 32'h08, "PHASE above +8 saturates");
    write_register(PHASE, 32'h14);
    read_register(PHASE, value);
    check(value == 32'h18, "PHASE below -8 saturates");
    write_register(THR + 8'd28, {12'd0, 10'h39C, 10'h1FF});
    read_register(THR + 8'd28, value);
    check(value[19:10] == 10'h39C && value[8:0] == 9'd0 && value[28:20] == 9'h19C, "THR[7] threshold written, trim read-only");
    check(codes[63 +: 9] == 9'h19C, "slicer 7's code driven");
    write_register(THR + 8'd44, {12'd0, 10'd300, 10'd0});
    read_register(THR + 8'd44, value);
    check(value[28:20] == 9'h0FF, "an effective code saturates");
    check(tune_trim == 9'd0 && !tune_run && !tune_cal, "the loop's controls at their reset values");
    write_register(TUNE, 32'h00007125);
    read_register(TUNE, value);
    check(value == 32'h125 && tune_trim == 9'h125, "TUNE trim written and driven, run, cal and comparator read-only");
    write_register(TUNE, 32'hFFFFFFFF);
    read_register(TUNE, value);
    check(value == 32'h1FF && tune_trim == 9'h1FF && !tune_run && !tune_cal, "TUNE keeps 9 bits of trim");
    write_register(TUNE, 32'h0);

    write_register(STATUS, 32'hFFFFFFFF);
    write_register(ERRCNT, 32'hFFFFFFFF);
    write_register(MARGIN + 8'd8, 32'hFFFFFFFF);
    write_register(CTRL, 32'h2);
    foreach (resets[word]) if (word == 0 || word == 1 || word == 5 || word == 6 || word == 7 || (word >= 8 && word < 16)) begin
      read_register(8'(4 * word), value);
      check(value == resets[word], $sformatf("read-only register %02h keeps %h", 4 * word, resets[word]));
    end

    foreach (resets[word]) begin
      apb(1'b0, 8'(4 * word), '0, value, error);
      check(!error, $sformatf("no pslverr at %02h", 4 * word));
    end
    for (int address = 4 * MAPPED; address < 256; address += 4) begin
      apb(1'b0, 8'(address), '0, value, error);
      check(error && value == 0, $sformatf("pslverr on a read of unmapped %02h", address));
      apb(1'b1, 8'(address), 32'hFFFFFFFF, value, error);
      check(error, $sformatf("pslverr on a write to unmapped %02h", address));
    end
    apb(1'b1, 8'h0A, 32'h7, value, error);
    check(error, "pslverr on a misaligned write");
    read_register(BOOST, value);
    check(value == 32'h5, "a misaligned write changes nothing");
    write_register(CTRL, 32'h0);
    repeat (4) @(posedge ck1g);
    read_register(STATUS, value);
    check(!busy_of(value) && !done_of(value) && !fail_of(value), "no training without CTRL start");
  endtask

  task automatic run_normal();
    logic [31:0] status;
    logic [31:0] value;
    real train_us;
    int symbols;
    int eligible_count;
    string path;
    if ($value$plusargs("trace=%s", path)) begin
      trace = $fopen(path, "w");
      check(trace != 0, "trace file opened");
      $fdisplay(trace, "time_us,step,code,margin_lsb,eligible");
    end
    reset();
    train(status, train_us);
    if (trace != 0) $fclose(trace);
    trace = 0;
    expect_tuned();
    read_register(TUNE, value);
    check(value == {17'd0, 3'b001, 3'd0, tune_trim}, "TUNE reads the trim in use with the loop running");
    expect_widest(status, eligible_count);
    report_training(status, train_us);
    run_long(symbols);
    $display("train_us = %0.3f", train_us);
    $display("eligible_codes = %0d", eligible_count);
    $display("applied_code = %0d", boost);
    $display("tune_trim = %0d", tuned_trim);
    $display("long_symbols = %0d", symbols);
  endtask

  task automatic run_train();
    logic [31:0] status;
    real train_us;
    reset();
    train(status, train_us);
    report_training(status, train_us);
    check(!busy_of(status), "training finished");
  endtask

  // a TIMEOUT from the start, or written once training reaches the step timeout_at
  task automatic run_failure(int cause, int step);
    logic [31:0] status;
    real train_us;
    int timeout;
    int timeout_at = -1;
    reset();
    if ($value$plusargs("timeout=%d", timeout)) begin
      if (!$value$plusargs("timeout_at=%d", timeout_at)) write_register(TIMEOUT, 32'(timeout));
    end
    train(status, train_us, timeout_at, timeout);
    expect_failure(status, cause, step);
  endtask

  // a null beyond the trim's range stops training in its first step
  task automatic run_tune_range();
    logic [31:0] status;
    real train_us;
    reset();
    train(status, train_us);
    expect_failure(status, 6, 14);
    $display("tune_range: %0d passes, trim %0d, null %0.2f", tune_passes, $signed(tune_trim), model.tune_null);
    check(tune_passes == 4, "four tuning passes");
    check(tune_trim == 9'h0FF, "the trim at the end of its range");
    check(!calibrated, "calibration never started");
  endtask

  // a null that alternates from pass to pass, around the table's by the model's swing: the trim applied is the
  // mean of the last two passes' codes, rounded up
  task automatic run_tune_alternating();
    logic [31:0] status;
    real train_us;
    int odd;
    int even;
    int mean;
    reset();
    train(status, train_us);
    odd = trim_below(model.tune_null + model.tune_swing);
    even = trim_below(model.tune_null - model.tune_swing);
    mean = (pass_codes[2] + pass_codes[3] + 1) >>> 1;
    $display("tune_alternating: nulls %0.2f and %0.2f, codes %0d %0d %0d %0d, trim %0d at the start of calibration",
             model.tune_null + model.tune_swing, model.tune_null - model.tune_swing, pass_codes[0], pass_codes[1],
             pass_codes[2], pass_codes[3], tuned_trim);
    check(model.tune_swing != 0.0, "the model's null swings");
    check(done_of(status) && !fail_of(status), "training done");
    check(tune_passes == 4, "four tuning passes");
    check(run_faults == 0, "tune_run low in the first pass and high in the others");
    for (int index = 0; index < 4; index++)
      check(pass_codes[index] == (index % 2 == 0 ? odd : even),
            $sformatf("pass %0d ends on the largest trim below its null", index + 1));
    check(calibrated && tuned_trim == mean, "the rounded-up mean of the last two codes applied");
    $display("tune_mean = %0d", tuned_trim);
  endtask

  task automatic run_narrow();
    logic [31:0] status;
    logic [31:0] value;
    real train_us;
    int narrow = -1;
    int tallest = 0;
    int heights [8];
    logic [7:0] eligible;
    void'($value$plusargs("narrow=%d", narrow));
    check(narrow >= 0 && narrow < 8, "the narrow code is given");
    reset();
    train(status, train_us);
    expect_trained(status);
    for (int code = 0; code < 8; code++) begin
      read_register(MARGIN + 8'(4 * code), value);
      heights[code] = int'(value[8:0]);
      eligible[code] = value[16];
      if (heights[code] > heights[tallest]) tallest = code;
    end
    $display("narrow code %0d: margins %p, eligible %b, applied %0d", narrow, heights, eligible, boost);
    check(tallest == narrow, "the narrow code is the tallest");
    check(!eligible[narrow], "the narrow code is not eligible");
    check(int'(boost) != narrow, "training passed over the narrow code");
  endtask

  // training that must end with no code eligible; each code's margin and width from MARGIN
  task automatic train_none_eligible(output int margins [8], output int widths [8]);
    logic [31:0] status;
    logic [31:0] value;
    real train_us;
    train(status, train_us);
    check(done_of(status) && !fail_of(status) && cause_of(status) == 0, "training done");
    check(none_eligible_of(status), "STATUS says no code was eligible");
    for (int code = 0; code < 8; code++) begin
      read_register(MARGIN + 8'(4 * code), value);
      margins[code] = margin_of(value);
      widths[code] = width_of(value);
      check(!value[16], $sformatf("code %0d not eligible", code));
    end
  endtask

  task automatic run_none_eligible();
    int widest = 0;
    int margins [8];
    int widths [8];
    reset();
    train_none_eligible(margins, widths);
    for (int code = 0; code < 8; code++)
      if (ahead(widths[code], margins[code], widths[widest], margins[widest])) widest = code;
    $display("margins %p, widths %p, applied %0d", margins, widths, boost);
    check(int'(boost) == widest, "the widest code applied");
  endtask

  // none eligible, a tall code that closes near the centre and a shorter one that stays open longer: the wider wins
  task automatic run_fallback();
    int tall = -1;
    int wide = -1;
    int margins [8];
    int widths [8];
    void'($value$plusargs("tall=%d", tall));
    void'($value$plusargs("wide=%d", wide));
    check(tall >= 0 && tall < 8 && wide >= 0 && wide < 8 && tall != wide, "the tall and the wide code are given");
    reset();
    train_none_eligible(margins, widths);
    $display("fallback: tall %0d, wide %0d, margins %p, widths %p, applied %0d", tall, wide, margins, widths, boost);
    if (tall >= 0 && tall < 8 && wide >= 0 && wide < 8) begin
      for (int code = 0; code < 8; code++) begin
        check(code == tall || margins[code] < margins[tall], $sformatf("code %0d shorter than the tall code", code));
        check(code == wide || widths[code] < widths[wide], $sformatf("code %0d narrower than the wide code", code));
      end
      check(int'(boost) == wide, "the wide code applied");
    end
  endtask

  // training again without a reset: straight after done, after a failure, and once more
  task automatic run_retrain();
    logic [31:0] status;
    real train_us;
    int symbols;
    int eligible_count;
    int first_trim;
    reset();
    train(status, train_us);
    expect_tuned();
    expect_widest(status, eligible_count);
    first_trim = tuned_trim;
    train(status, train_us);
    expect_tuned();
    check(tuned_trim == first_trim, "the same trim on retraining");
    expect_widest(status, eligible_count);
    $display("retrain: inverted data next, so NO_LOCK at apply is expected");
    invert = 1'b1;
    train(status, train_us);
    expect_failure(status, 2, 9);
    check(tune_passes == 4 && tuned_trim == first_trim, "the same trim on the failed training");
    invert = 1'b0;
    train(status, train_us);
    expect_tuned();
    check(tuned_trim == first_trim, "the same trim after a failure");
    expect_widest(status, eligible_count);
    run_long(symbols);
  endtask

  // host writes to BOOST, PHASE and TUNE back to back through training, one register a transfer, leave the trained
  // values alone in whichever cycle they land; six skews put each register's write on training's last busy edge
  task automatic run_busy_writes();
    logic [31:0] status;
    logic [31:0] ignored;
    logic error;
    real train_us;
    int eligible_count;
    logic [2:0] trained;
    logic [4:0] trained_phase;
    logic [8:0] tuned;
    reset();
    train(status, train_us);
    expect_widest(status, eligible_count);
    trained = boost;
    trained_phase = phase;
    tuned = tune_trim;
    for (int skew = 0; skew < 6; skew++) begin
      int transfers = 0;
      write_register(CTRL, 32'h1);
      while (!dut.sequencer.busy) @(posedge ck1g);
      repeat (skew) @(posedge ck1g);
      while (dut.sequencer.busy && transfers < 200000) begin
        case (transfers % 3)
          0: apb(1'b1, BOOST, 32'(trained ^ 3'd3), ignored, error);
          1: apb(1'b1, PHASE, 32'd5, ignored, error);
          default: apb(1'b1, TUNE, 32'(tuned ^ 9'h0F0), ignored, error);
        endcase
        transfers++;
      end
      read_register(STATUS, status);
      check(done_of(status), $sformatf("training done under host writes, skew %0d", skew));
      check(boost == trained && phase == trained_phase && tune_trim == tuned,
            $sformatf("skew %0d: boost %0d phase %0d trim %0d kept against writes", skew, boost, $signed(phase),
                      $signed(tune_trim)));
    end
  endtask

  // every code must lock at the start of its search, however its levels spread
  task automatic run_skewed();
    logic [31:0] status;
    logic [31:0] value;
    real train_us;
    int eligible_count;
    reset();
    train(status, train_us);
    for (int code = 0; code < 8; code++) begin
      read_register(MARGIN + 8'(4 * code), value);
      check(value[17] == 1'b1, $sformatf("code %0d locked", code));
      check(value[8:0] != 0, $sformatf("code %0d has a margin", code));
    end
    expect_widest(status, eligible_count);
  endtask

  // captured words in, decoded words, error flags and lock out; word 0 is taken at a falling edge
  task automatic run_replay();
    string path;
    int file;
    int count = 0;
    logic [23:0] words [$];
    logic [23:0] word;
    check($value$plusargs("words=%s", path) != 0, "words file given");
    file = $fopen(path, "r");
    check(file != 0, "words file opened");
    if (file != 0) begin
      while ($fscanf(file, "%h", word) == 1) words.push_back(word);
      $fclose(file);
    end
    check(words.size() > 0, "words read");
    if (words.size() % 2 != 0) words.push_back('0);
    replaying = 1'b1;
    reset();
    @(posedge ck1g);
    #250;
    for (int pair = 0; pair <= words.size() / 2; pair++) begin
      d2g_replay = pair < words.size() / 2 ? words[2 * pair] : '0;
      @(negedge ck1g);
      #250;
      d2g_replay = pair < words.size() / 2 ? words[2 * pair + 1] : '0;
      @(posedge ck1g);
      #1;
      if (pair > 0) $display("replay %0d %h %h %h %0d", count++, data, symbol_errors, dut.slicer_errors, lock);
      #249;
    end
    $display("replay words %0d", words.size());
  endtask

  task automatic run_prbs();
    int cycles = 16;
    void'($value$plusargs("cycles=%d", cycles));
    rst_n = 1'b0;
    repeat (2) @(posedge ck1g);
    @(negedge ck1g);
    rst_n = 1'b1;
    repeat (cycles) begin
      $display("prbs %h", generated);
      @(negedge ck1g);
    end
  endtask

  task automatic run_tables();
    check(loaded, "the table loaded");
    $display("table loaded");
  endtask

  initial begin
    int limit_us;
    limit_us = 1000;
    void'($value$plusargs("limit_us=%d", limit_us));
    fork
      begin
        repeat (limit_us) #1000000;
        $display("case %s fail: simulation time-out after %0d us", name, limit_us);
        $finish;
      end
    join_none
    if (!$value$plusargs("case=%s", name)) begin
      $display("case none fail: no +case given");
      $finish;
    end
    case (name)
      "registers": run_registers();
      "normal": run_normal();
      "train": run_train();
      "cal_range": run_failure(1, 1);
      "cal_headroom": run_failure(1, 4);
      "no_lock": begin
        invert = 1'b1;
        run_failure(2, 9);
      end
      "no_edge": run_failure(3, 7);
      "timeout": run_failure(5, 1);
      "tune_timeout": run_failure(5, 14);
      "tune_range": run_tune_range();
      "tune_alternating": run_tune_alternating();
      "narrow": run_narrow();
      "none_eligible": run_none_eligible();
      "fallback_tall_first", "fallback_wide_first": run_fallback();
      "retrain": run_retrain();
      "busy_writes": run_busy_writes();
      "skewed": run_skewed();
      "replay": run_replay();
      "prbs": run_prbs();
      "table": run_tables();
      default: check(0, {"a known case, not ", name});
    endcase
    finish_case();
  end
endmodule
