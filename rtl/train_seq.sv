module train_seq (
  input  logic         ck,
  input  logic         rst_n,
  input  logic         start,
  input  logic         clear,
  input  logic [15:0]  timeout,
  input  logic         boost_write,
  input  logic         phase_write,
  input  logic [11:0]  threshold_write,
  input  logic         tune_write,
  input  logic [31:0]  write_data,
  input  logic [47:0]  thermometer,
  input  logic         lock,
  input  logic [15:0]  symbol_errors,
  input  logic [11:0]  slicer_errors,
  input  logic         tune_compare,
  output logic         restart,
  output logic [2:0]   boost,
  output logic         cal,
  output logic [4:0]   phase,
  output logic [107:0] codes,
  output logic         tune_run,
  output logic         tune_cal,
  output logic [8:0]   tune_trim,
  output logic [107:0] trims,
  output logic [119:0] thresholds,
  output logic         busy,
  output logic         done,
  output logic         fail,
  output logic         none_eligible,
  output logic [2:0]   cause,
  output logic [3:0]   step,
  output logic [23:0]  error_count,
  output logic [31:0]  symbol_count,
  output logic [19:0]  train_cycles,
  output logic [87:0]  margins,
  output logic [39:0]  widths
);
  localparam int SETTLE_CAL = 32;
  localparam int COUNT_CAL = 64;
  localparam int SETTLE_STEP = 16;
  localparam int COUNT_LEVEL = 64;
  localparam int COUNT_SEARCH = 192;
  localparam int EDGE_ERRORS = 6;
  localparam int COUNT_WIDTH = 64;
  localparam int COUNT_VERIFY = 256;
  localparam int SETTLE_COUPLING = 2000;
  localparam int WIDTH_STEPS = 6;
  localparam int PHASE_REACH = 8;
  localparam int DECISIONS = 4 * COUNT_CAL;
  localparam int SETTLE_LOOP = 256;
  localparam int SETTLE_TUNE = 32;
  localparam int COUNT_TUNE = 32;
  localparam logic [1:0] TUNE_LAST_PASS = 2'd3;
  localparam logic [11:0] PLACE_WAIT = 12'd5;
  localparam logic [11:0] CENTRE_WAIT = 12'd4;

  localparam logic [2:0] CAUSE_NONE = 3'd0;
  localparam logic [2:0] CAUSE_CAL_RANGE = 3'd1;
  localparam logic [2:0] CAUSE_NO_LOCK = 3'd2;
  localparam logic [2:0] CAUSE_NO_EDGE = 3'd3;
  localparam logic [2:0] CAUSE_VERIFY = 3'd4;
  localparam logic [2:0] CAUSE_TIMEOUT = 3'd5;
  localparam logic [2:0] CAUSE_TUNE_RANGE = 3'd6;

  // the tune step's waits and the mean, kept in bit_index above the trim bits
  localparam logic [3:0] TUNE_MEAN = 4'd12;
  localparam logic [3:0] TUNE_START = 4'd11;
  localparam logic [3:0] TUNE_RELEASE = 4'd10;
  localparam logic [3:0] TUNE_HOLD = 4'd9;

  typedef enum logic [3:0] {
    IDLE = 4'd0,
    CALIBRATE = 4'd1,
    SETTLE = 4'd2,
    LEVEL = 4'd3,
    PLACE = 4'd4,
    LOCK = 4'd5,
    SEARCH = 4'd6,
    CENTRE = 4'd7,
    WIDTH = 4'd8,
    APPLY = 4'd9,
    RELOCK = 4'd10,
    VERIFY = 4'd11,
    DONE = 4'd12,
    FAILED = 4'd13,
    TUNE = 4'd14
  } state_t;

  state_t state;
  logic [3:0]  bit_index;
  logic        round;
  logic [1:0]  pass;
  logic [11:0] tick;
  logic [15:0] step_time;
  logic [8:0]  ones [12];
  logic [11:0] seen;
  logic [2:0]  edge_errors [8];
  logic [8:0]  trim [12];
  logic signed [9:0] threshold [12];
  logic [7:0]  reach_up [8];
  logic [7:0]  reach_down [8];
  logic signed [8:0] start_point [8];
  logic signed [9:0] best_threshold [8];
  logic [2:0]  best_code;
  logic [8:0]  best_margin;
  logic        best_eligible;
  logic [4:0]  best_width;
  logic        best_valid;
  logic [8:0]  best_trim [12];
  logic [4:0]  steps;
  logic [4:0]  width [8];
  logic        right_reached;
  logic        left_reached;
  logic        walked;
  logic        edge_missing;
  logic [8:0]  margin [8];
  logic [7:0]  eligible;
  logic [7:0]  locked;
  logic        fresh_count;
  logic [4:0]  fresh_errors;
  logic        step_low_full;
  logic        cycles_low_full;
  logic        symbols_low_full;
  logic        symbols_full;
  logic        errors_middle_full;
  logic        errors_full;

  function automatic logic [8:0] saturate(input logic signed [10:0] sum);
    if (sum > 11'sd255) return 9'h0FF;
    if (sum < -11'sd256) return 9'h100;
    return sum[8:0];
  endfunction

  // the flow maps every adder to a ripple chain, so the effective code's sum selects its upper half on the
  // lower half's carry
  function automatic logic [8:0] effective(input logic [8:0] trim_code, input logic signed [9:0] level);
    logic [10:0] first;
    logic [10:0] second;
    logic [5:0] lower;
    first = 11'($signed(trim_code));
    second = 11'(level);
    lower = {1'b0, first[4:0]} + {1'b0, second[4:0]};
    return saturate({lower[5] ? first[10:5] + second[10:5] + 6'd1 : first[10:5] + second[10:5], lower[4:0]});
  endfunction

  // outer slicer o: phase o/2, the low threshold for even o and the high one for odd o
  function automatic int outer(input int index);
    return 3 * (index / 2) + ((index % 2) != 0 ? 2 : 0);
  endfunction

  function automatic logic high(input int index);
    return (index % 2) != 0;
  endfunction

  // measurement windows
  logic measuring;
  logic counting;
  logic window_end;
  logic counting_next;
  logic window_end_next;
  logic last_bit;

  // counting and window end for the tick that follows this one
  function automatic logic [1:0] window_ahead(input logic [11:0] at, input int settle, input int count);
    return {at >= 12'(settle - 1) && at < 12'(settle + count - 1), at == 12'(settle + count - 1)};
  endfunction

  always_comb begin
    measuring = 1'b1;
    {counting_next, window_end_next} = 2'b00;
    case (state)
      CALIBRATE: {counting_next, window_end_next} = window_ahead(tick, SETTLE_CAL, COUNT_CAL);
      SETTLE: {counting_next, window_end_next} = window_ahead(tick, SETTLE_COUPLING, 0);
      TUNE:
        if (bit_index > TUNE_HOLD) {counting_next, window_end_next} = window_ahead(tick, SETTLE_LOOP, 0);
        else if (bit_index == TUNE_HOLD) {counting_next, window_end_next} = window_ahead(tick, SETTLE_TUNE, 0);
        else {counting_next, window_end_next} = window_ahead(tick, SETTLE_TUNE, COUNT_TUNE);
      LEVEL: {counting_next, window_end_next} = window_ahead(tick, SETTLE_STEP, COUNT_LEVEL);
      SEARCH: {counting_next, window_end_next} = window_ahead(tick, SETTLE_STEP, COUNT_SEARCH);
      // the centre step counts as long as verify, so that a code which would fail there has no width
      WIDTH:
        if (phase == 5'd0) {counting_next, window_end_next} = window_ahead(tick, SETTLE_STEP, COUNT_VERIFY);
        else {counting_next, window_end_next} = window_ahead(tick, SETTLE_STEP, COUNT_WIDTH);
      VERIFY: {counting_next, window_end_next} = window_ahead(tick, SETTLE_STEP, COUNT_VERIFY);
      default: measuring = 1'b0;
    endcase
  end

  assign last_bit = bit_index == 4'd0;
  assign restart = (state == LOCK || state == RELOCK) && tick < 12'(SETTLE_STEP);
  assign busy = state != IDLE && state != DONE && state != FAILED;

  // step_time only counts up from zero, one a cycle, so it reaches TIMEOUT either now or had passed it on the
  // cycle before, which is registered. A TIMEOUT written during training may take a cycle longer to apply.
  logic passed;
  logic timed_out;
  assign timed_out = step_time == timeout || (passed && step_time != 16'd0);

  // host writes of the code, the phase and the loop trim take effect a cycle after the transfer, which keeps the
  // bus's decode and its hold buffers off the sequencer's own logic. busy is taken with the transfer, so a write in
  // training's last cycle never lands on the trained values.
  logic       boost_written;
  logic       phase_written;
  logic       tune_written;
  logic [8:0] written;

  always_ff @(posedge ck) begin
    boost_written <= boost_write && !busy;
    phase_written <= phase_write && !busy;
    tune_written <= tune_write && !busy;
    written <= write_data[8:0];
  end

  // one set of trims, those of the last calibration, and once trained the winner's
  always_comb
    for (int slicer = 0; slicer < 12; slicer++) begin
      trims[9 * slicer +: 9] = trim[slicer];
      thresholds[10 * slicer +: 10] = threshold[slicer];
    end

  always_ff @(posedge ck or negedge rst_n)
    if (!rst_n)
      for (int slicer = 0; slicer < 12; slicer++) codes[9 * slicer +: 9] <= '0;
    else
      for (int slicer = 0; slicer < 12; slicer++) codes[9 * slicer +: 9] <= effective(trim[slicer], threshold[slicer]);

  always_comb
    for (int index = 0; index < 8; index++) begin
      margins[11 * index +: 11] = {locked[index], eligible[index], margin[index]};
      widths[5 * index +: 5] = width[index];
    end

  // offset calibration, offset binary on the two's complement trim: the bit decided, then the next set on trial
  logic [8:0] calibrate_trial [12];
  logic       railed;

  // railed counts only after the last bit, so it is found from bit 0 alone
  always_comb begin
    railed = 1'b0;
    for (int slicer = 0; slicer < 12; slicer++) begin
      logic [8:0] decided;
      logic [8:0] final_trim;
      decided = trim[slicer];
      if (ones[slicer] <= 9'(DECISIONS / 2)) decided[bit_index] = ~decided[bit_index];
      calibrate_trial[slicer] = decided;
      if (!last_bit) calibrate_trial[slicer][bit_index - 4'd1] = 1'b1;
      final_trim = trim[slicer];
      if (ones[slicer] <= 9'(DECISIONS / 2)) final_trim[0] = ~final_trim[0];
      if (final_trim == 9'h0FF || final_trim == 9'h100) railed = 1'b1;
    end
  end

  // loop trim, searched as the slicer trims are. Slicer 0's count takes the comparator while tuning, and its first
  // two samples, two cycles late through the synchroniser, can be from before the comparator is valid, which the
  // majority outvotes.
  logic [8:0] tune_trial;
  logic [8:0] tune_previous;
  logic [10:0] tune_sum;

  always_comb
    for (int index = 0; index < 9; index++) begin
      tune_trial[index] = tune_trim[index];
      if (bit_index == 4'(index) && ones[0] <= 9'(COUNT_TUNE / 2)) tune_trial[index] = ~tune_trim[index];
      if (bit_index == 4'(index + 1)) tune_trial[index] = 1'b1;
    end

  // the mean of the last two codes, rounded up. A set LSB on both operands carries the rounding one in, so that
  // one adder does.
  assign tune_sum = {tune_previous[8], tune_previous, 1'b1} + {tune_trim[8], tune_trim, 1'b1};

  // level search and edge search on the eight outer thresholds, one adder each
  logic [7:0] reach_decided [2][8];
  logic [7:0] reach_next [2][8];
  logic signed [9:0] planned [2][8];
  logic [7:0] keep;
  logic       next_round;

  assign next_round = round ^ last_bit;

  // each outer level holds a quarter of the symbols, so the count beyond a threshold crosses 7/32 an eighth of the
  // way into the outer level from the sub-eye and 9/32 an eighth of the way into the inner one; the levels' medians
  // would do as well on paper, but PRBS7 patterns can stretch one level's tail towards the sub-eye so far that the
  // medians' midpoint falls outside it and the checker never locks
  always_comb
    for (int index = 0; index < 8; index++) begin
      logic [8:0] share;
      share = round ? 9'(9 * DECISIONS / 32) : 9'(7 * DECISIONS / 32);
      if (state != LEVEL) keep[index] = edge_errors[index] < 3'(EDGE_ERRORS);
      else if (high(index)) keep[index] = ones[outer(index)] > share;
      else keep[index] = ones[outer(index)] < 9'(DECISIONS) - share;
    end

  logic signed [9:0] base_next [8];
  logic signed [9:0] operand_next [2][8];
  logic signed [9:0] base_held [8];
  logic signed [9:0] operand_held [2][8];

  // eye openings, then their extremes one compare deep a stage, then the headroom check; place and centre wait
  logic [8:0] opening [8];
  logic signed [9:0] skew [8];
  logic [8:0] widest [7];
  logic [8:0] narrowest [7];
  logic [7:0] largest;
  logic [8:0] smallest_eye;
  logic       short_headroom;
  logic       wider;

  assign largest = widest[6][8:1];
  assign smallest_eye = narrowest[6];

  always_ff @(posedge ck) begin
    for (int index = 0; index < 8; index++) begin
      opening[index] <= {1'b0, reach_up[index]} + {1'b0, reach_down[index]};
      skew[index] <= 10'(reach_up[index]) - 10'(reach_down[index]);
    end

    // a tree of two-way extremes: entries 0-3 take the openings in pairs, 4-5 take 0-3, 6 takes 4-5
    for (int node = 0; node < 7; node++) begin
      logic [8:0] first_high;
      logic [8:0] second_high;
      logic [8:0] first_low;
      logic [8:0] second_low;
      if (node < 4) begin
        first_high = opening[2 * node];
        second_high = opening[2 * node + 1];
        first_low = opening[2 * node];
        second_low = opening[2 * node + 1];
      end else begin
        first_high = widest[2 * (node - 4)];
        second_high = widest[2 * (node - 4) + 1];
        first_low = narrowest[2 * (node - 4)];
        second_low = narrowest[2 * (node - 4) + 1];
      end
      widest[node] <= first_high > second_high ? first_high : second_high;
      narrowest[node] <= first_low < second_low ? first_low : second_low;
    end

    short_headroom <= 1'b0;
    for (int slicer = 0; slicer < 12; slicer++)
      if (10'($signed(trim[slicer])) > $signed(10'sd255 - 10'(largest))
          || 10'($signed(trim[slicer])) < $signed(10'(largest) - 10'sd256)) short_headroom <= 1'b1;

    wider <= margin[boost] > best_margin;

    for (int index = 0; index < 8; index++) begin
      base_held[index] <= base_next[index];
      for (int kept = 0; kept < 2; kept++) begin
        operand_held[kept][index] <= operand_next[kept][index];
        planned[kept][index] <= base_held[index] + operand_held[kept][index];
      end
    end
  end

  // every proposal for a trial kept and for one dropped, its signed operands and then their sum registered while
  // the window runs
  always_comb
    for (int kept = 0; kept < 2; kept++)
      for (int index = 0; index < 8; index++) begin
        logic signed [9:0] base;
        logic signed [9:0] operand;
        logic subtract;

        reach_decided[kept][index] = round ? reach_down[index] : reach_up[index];
        if (kept == 0) reach_decided[kept][index][bit_index[2:0]] = 1'b0;
        reach_next[kept][index] = 8'h80;
        if (!last_bit) begin
          reach_next[kept][index] = reach_decided[kept][index];
          reach_next[kept][index][bit_index[2:0] - 3'd1] = 1'b1;
        end

        base = 10'(start_point[index]);
        operand = 10'(reach_next[kept][index]);
        subtract = next_round;
        case (state)
          LEVEL: begin
            base = '0;
            subtract = !high(index);
          end
          PLACE: begin
            base = '0;
            operand = 10'(opening[index][8:1]);
            subtract = !high(index);
          end
          LOCK: begin
            operand = 10'sd128;
            subtract = 1'b0;
          end
          CENTRE: begin
            operand = skew[index] >>> 1;
            subtract = 1'b0;
          end
          default: ;
        endcase
        base_next[index] = base;
        operand_next[kept][index] = subtract ? -operand : operand;
      end

  // a kept trial at the DAC's end code in the search's direction: no edge before full scale
  logic edge_at_rail;

  always_comb begin
    edge_at_rail = 1'b0;
    for (int index = 0; index < 8; index++)
      if (keep[index] && codes[9 * outer(index) +: 9] == (round ? 9'h100 : 9'h0FF)) edge_at_rail = 1'b1;
  end

  // eligible first, then the larger margin among eligible codes, and the larger width, then margin, among the rest
  logic clean;
  logic reached;
  logic broader;
  logic better;
  assign clean = seen == 12'd0;
  assign reached = right_reached && left_reached;
  assign broader = steps > best_width || (steps == best_width && wider);
  assign better = !best_valid || (reached && !best_eligible)
                  || (reached == best_eligible && (reached ? wider : broader));

  // the sequencer's own registers take reset on the clock, because the kit's only flip-flop with a reset also has
  // a set pin, which the flow ties high with a cell of its own. rst_n stays low for two edges after the port's
  // reset rises.
  always_ff @(posedge ck)
    if (!rst_n) begin
      state <= IDLE;
      bit_index <= 4'd0;
      round <= 1'b0;
      pass <= 2'd0;
      tick <= '0;
      counting <= 1'b0;
      window_end <= 1'b0;
      step_time <= '0;
      passed <= 1'b0;
      step_low_full <= 1'b0;
      cycles_low_full <= 1'b0;
      symbols_low_full <= 1'b0;
      symbols_full <= 1'b0;
      errors_middle_full <= 1'b0;
      errors_full <= 1'b0;
      fresh_count <= 1'b0;
      fresh_errors <= '0;
      seen <= '0;
      boost <= 3'd0;
      cal <= 1'b0;
      phase <= 5'd0;
      tune_run <= 1'b0;
      tune_cal <= 1'b0;
      tune_trim <= '0;
      tune_previous <= '0;
      done <= 1'b0;
      fail <= 1'b0;
      none_eligible <= 1'b0;
      cause <= CAUSE_NONE;
      step <= 4'd0;
      error_count <= '0;
      symbol_count <= '0;
      train_cycles <= '0;
      best_code <= 3'd0;
      best_margin <= '0;
      best_eligible <= 1'b0;
      best_width <= '0;
      best_valid <= 1'b0;
      for (int slicer = 0; slicer < 12; slicer++) best_trim[slicer] <= '0;
      steps <= '0;
      right_reached <= 1'b0;
      left_reached <= 1'b0;
      walked <= 1'b0;
      edge_missing <= 1'b0;
      eligible <= '0;
      locked <= '0;
      for (int slicer = 0; slicer < 12; slicer++) begin
        ones[slicer] <= '0;
        threshold[slicer] <= '0;
        trim[slicer] <= '0;
      end
      for (int index = 0; index < 8; index++) begin
        reach_up[index] <= '0;
        reach_down[index] <= '0;
        edge_errors[index] <= '0;
        start_point[index] <= '0;
        best_threshold[index] <= '0;
        margin[index] <= '0;
        width[index] <= '0;
      end
    end else begin
      logic step_restart;
      step_restart = 1'b0;

      if (!(measuring || state == LOCK || state == RELOCK || state == PLACE || state == CENTRE)) tick <= 12'd0;
      else if (tick != 12'hFFF) tick <= tick + 12'd1;
      counting <= counting_next && !timed_out;
      window_end <= window_end_next && !timed_out;
      passed <= step_time >= timeout;

      // the flow maps counters to ripple chains, so each counter's upper half steps on a registered flag that says
      // the lower half is full, and the chain is cut in two
      if (step_time != 16'hFFFF) begin
        step_time[7:0] <= step_time[7:0] + 8'd1;
        step_low_full <= step_time[7:0] == 8'hFE;
        if (step_low_full) step_time[15:8] <= step_time[15:8] + 8'd1;
      end
      if (busy) begin
        step <= state;
        if (train_cycles != 20'hFFFFF) begin
          train_cycles[9:0] <= train_cycles[9:0] + 10'd1;
          cycles_low_full <= train_cycles[9:0] == 10'h3FE;
          if (cycles_low_full) train_cycles[19:10] <= train_cycles[19:10] + 10'd1;
        end
      end

      // ones and sticky errors of each slicer over a window
      for (int slicer = 0; slicer < 12; slicer++)
        if (tick == 12'd0) begin
          ones[slicer] <= '0;
          seen[slicer] <= 1'b0;
        end else if (counting) begin
          if (slicer == 0 && state == TUNE) ones[slicer] <= ones[slicer] + 9'(tune_compare);
          else
            ones[slicer] <= ones[slicer] + 9'(thermometer[slicer]) + 9'(thermometer[12 + slicer])
                            + 9'(thermometer[24 + slicer]) + 9'(thermometer[36 + slicer]);
          seen[slicer] <= seen[slicer] | slicer_errors[slicer];
        end

      // cycles with an error at each outer threshold, up to the count that marks its edge
      for (int index = 0; index < 8; index++)
        if (tick == 12'd0) edge_errors[index] <= '0;
        else if (counting && slicer_errors[outer(index)] && edge_errors[index] != 3'(EDGE_ERRORS))
          edge_errors[index] <= edge_errors[index] + 3'd1;

      // symbol errors while verifying and once trained, added to the counts a cycle after they are taken. A
      // count grows by at most 16 a cycle, so its saturation and its middle byte's carry are registered flags.
      fresh_count <= 1'b0;
      fresh_errors <= '0;
      if (clear || (state == VERIFY && tick == 12'd0)) begin
        error_count <= '0;
        symbol_count <= '0;
        symbols_low_full <= 1'b0;
        symbols_full <= 1'b0;
        errors_middle_full <= 1'b0;
        errors_full <= 1'b0;
      end else begin
        symbols_full <= symbol_count >= 32'hFFFFFFE0;
        errors_middle_full <= error_count[15:8] == 8'hFF;
        errors_full <= error_count >= 24'hFFFFE0;
        if (lock && ((state == VERIFY && counting) || state == DONE)) begin
          fresh_count <= 1'b1;
          fresh_errors <= 5'($countones(symbol_errors));
        end
        if (fresh_count) begin
          if (!symbols_full) begin
            symbol_count[17:4] <= symbol_count[17:4] + 14'd1;
            symbols_low_full <= symbol_count[17:4] == 14'h3FFE;
            if (symbols_low_full) symbol_count[31:18] <= symbol_count[31:18] + 14'd1;
          end
          if (!errors_full) begin
            logic [8:0] lower;
            lower = {1'b0, error_count[7:0]} + 9'(fresh_errors);
            error_count[7:0] <= lower[7:0];
            if (lower[8]) begin
              error_count[15:8] <= error_count[15:8] + 8'd1;
              if (errors_middle_full) error_count[23:16] <= error_count[23:16] + 8'd1;
            end
          end
        end
      end

      // lock waits end in their own way; every other step past TIMEOUT stops the training
      if (busy && state != LOCK && state != RELOCK && timed_out) begin
        state <= FAILED;
        fail <= 1'b1;
        cause <= CAUSE_TIMEOUT;
        cal <= 1'b0;
        tune_cal <= 1'b0;
      end else
        case (state)
          IDLE, DONE, FAILED: begin
            if (boost_written) boost <= written[2:0];
            if (phase_written)
              phase <= $signed(written[4:0]) > 5'sd8 ? 5'd8 : $signed(written[4:0]) < -5'sd8 ? 5'h18 : written[4:0];
            for (int slicer = 0; slicer < 12; slicer++)
              if (threshold_write[slicer]) threshold[slicer] <= write_data[19:10];
            if (tune_written) tune_trim <= written;
            if (start) begin
              state <= TUNE;
              boost <= 3'd0;
              phase <= 5'd0;
              tune_run <= 1'b0;
              bit_index <= TUNE_START;
              pass <= 2'd0;
              round <= 1'b0;
              tick <= '0;
              step_restart = 1'b1;
              train_cycles <= '0;
              cycles_low_full <= 1'b0;
              done <= 1'b0;
              fail <= 1'b0;
              none_eligible <= 1'b0;
              cause <= CAUSE_NONE;
              best_valid <= 1'b0;
              best_eligible <= 1'b0;
              best_margin <= '0;
              best_width <= '0;
              for (int index = 0; index < 8; index++) width[index] <= '0;
              eligible <= '0;
              locked <= '0;
              for (int slicer = 0; slicer < 12; slicer++) begin
                threshold[slicer] <= '0;
                trim[slicer] <= '0;
              end
              for (int index = 0; index < 8; index++) margin[index] <= '0;
            end
          end

          // the loop's trim in four passes, each from cleared bits with the loop held, the first with its bias still
          // at the low end. Cleared bits are already the first trial, so the hold wait leaves the trim alone.
          TUNE:
            if (bit_index == TUNE_MEAN) begin
              tick <= '0;
              tune_trim <= tune_sum[10:2];
              bit_index <= TUNE_RELEASE;
            end else if (window_end) begin
              tick <= '0;
              if (bit_index == TUNE_RELEASE && pass == TUNE_LAST_PASS) begin
                if ($signed(tune_trim) > 9'sd252 || $signed(tune_trim) < -9'sd253) begin
                  state <= FAILED;
                  fail <= 1'b1;
                  cause <= CAUSE_TUNE_RANGE;
                end else begin
                  state <= CALIBRATE;
                  cal <= 1'b1;
                  bit_index <= 4'd8;
                  step_restart = 1'b1;
                end
              end else if (bit_index > TUNE_HOLD) begin
                if (bit_index == TUNE_RELEASE) pass <= pass + 2'd1;
                tune_cal <= 1'b1;
                tune_trim <= '0;
                tune_previous <= tune_trim;
                bit_index <= TUNE_HOLD;
              end else if (bit_index == TUNE_HOLD) bit_index <= 4'd8;
              else begin
                tune_trim <= tune_trial;
                if (last_bit) begin
                  tune_cal <= 1'b0;
                  tune_run <= 1'b1;
                  bit_index <= pass == TUNE_LAST_PASS ? TUNE_MEAN : TUNE_RELEASE;
                end else bit_index <= bit_index - 4'd1;
              end
            end

          // all twelve trims at once, nine bits at the code in use with the input shorted
          CALIBRATE:
            if (window_end) begin
              tick <= '0;
              for (int slicer = 0; slicer < 12; slicer++) trim[slicer] <= calibrate_trial[slicer];
              if (!last_bit) bit_index <= bit_index - 4'd1;
              else if (railed) begin
                state <= FAILED;
                fail <= 1'b1;
                cause <= CAUSE_CAL_RANGE;
                cal <= 1'b0;
              end else begin
                state <= SETTLE;
                cal <= 1'b0;
                step_restart = 1'b1;
              end
            end

          SETTLE:
            if (window_end) begin
              tick <= '0;
              step_restart = 1'b1;
              state <= LEVEL;
              round <= 1'b0;
              bit_index <= 4'd7;
              for (int index = 0; index < 8; index++) begin
                reach_up[index] <= 8'h80;
                threshold[outer(index)] <= high(index) ? 10'sd128 : -10'sd128;
              end
            end

          // the outer levels, found by counting before the checker can lock
          LEVEL, SEARCH:
            if (window_end) begin
              tick <= '0;
              for (int index = 0; index < 8; index++) begin
                threshold[outer(index)] <= planned[keep[index]][index];
                if (!round) begin
                  reach_up[index] <= last_bit ? reach_decided[keep[index]][index] : reach_next[keep[index]][index];
                  if (last_bit) reach_down[index] <= 8'h80;
                end else
                  reach_down[index] <= last_bit ? reach_decided[keep[index]][index] : reach_next[keep[index]][index];
              end
              if (state == SEARCH && edge_at_rail) edge_missing <= 1'b1;
              bit_index <= last_bit ? 4'd7 : bit_index - 4'd1;
              round <= next_round;
              if (last_bit && round) begin
                if (state == LEVEL) state <= PLACE;
                else state <= CENTRE;
              end
            end

          PLACE:
            if (tick == PLACE_WAIT) begin
              tick <= '0;
              for (int index = 0; index < 8; index++) begin
                start_point[index] <= 9'(planned[1][index]);
                threshold[outer(index)] <= planned[1][index];
              end
              if (short_headroom) begin
                state <= FAILED;
                fail <= 1'b1;
                cause <= CAUSE_CAL_RANGE;
              end else begin
                state <= LOCK;
                step_restart = 1'b1;
              end
            end

          LOCK:
            if (tick > 12'(SETTLE_STEP) && lock) begin
              state <= SEARCH;
              locked[boost] <= 1'b1;
              round <= 1'b0;
              bit_index <= 4'd7;
              edge_missing <= 1'b0;
              tick <= '0;
              step_restart = 1'b1;
              for (int index = 0; index < 8; index++) begin
                reach_up[index] <= 8'h80;
                threshold[outer(index)] <= planned[1][index];
              end
            end else if (timed_out) begin
              margin[boost] <= '0;
              width[boost] <= '0;
              eligible[boost] <= 1'b0;
              step_restart = 1'b1;
              if (boost == 3'd7) state <= APPLY;
              else begin
                state <= CALIBRATE;
                boost <= boost + 3'd1;
                cal <= 1'b1;
                bit_index <= 4'd8;
                tick <= '0;
                for (int slicer = 0; slicer < 12; slicer++) begin
                  threshold[slicer] <= '0;
                  trim[slicer] <= '0;
                end
              end
            end

          CENTRE:
            if (tick == CENTRE_WAIT) begin
              tick <= '0;
              for (int index = 0; index < 8; index++) threshold[outer(index)] <= planned[1][index];
              margin[boost] <= smallest_eye;
              if (edge_missing) begin
                state <= FAILED;
                fail <= 1'b1;
                cause <= CAUSE_NO_EDGE;
              end else begin
                state <= WIDTH;
                round <= 1'b0;
                phase <= 5'd0;
                steps <= '0;
                right_reached <= 1'b0;
                left_reached <= 1'b0;
                walked <= 1'b0;
                step_restart = 1'b1;
              end
            end

          // the centred thresholds at the centre phase, then a step at a time later and then earlier until the first
          // error or the end of the phase range. A code that errs at the centre has no width. The ranking takes the
          // cycle after the walk.
          WIDTH:
            if (walked) begin
              walked <= 1'b0;
              width[boost] <= steps;
              eligible[boost] <= reached;
              if (better) begin
                best_valid <= 1'b1;
                best_code <= boost;
                best_margin <= margin[boost];
                best_width <= steps;
                best_eligible <= reached;
                for (int index = 0; index < 8; index++) best_threshold[index] <= threshold[outer(index)];
                for (int slicer = 0; slicer < 12; slicer++) best_trim[slicer] <= trim[slicer];
              end
              step_restart = 1'b1;
              if (boost == 3'd7) state <= APPLY;
              else begin
                state <= CALIBRATE;
                boost <= boost + 3'd1;
                cal <= 1'b1;
                bit_index <= 4'd8;
                tick <= '0;
                for (int slicer = 0; slicer < 12; slicer++) begin
                  threshold[slicer] <= '0;
                  trim[slicer] <= '0;
                end
              end
            end else if (window_end) begin
              tick <= '0;
              if (clean && phase != 5'd0) steps <= steps + 5'd1;
              if (!round && phase == 5'd0) begin
                if (clean) phase <= 5'd1;
                else walked <= 1'b1;
              end else if (!round) begin
                if (clean && phase == 5'(WIDTH_STEPS)) right_reached <= 1'b1;
                if (clean && phase != 5'(PHASE_REACH)) phase <= phase + 5'd1;
                else begin
                  round <= 1'b1;
                  phase <= -5'd1;
                end
              end else begin
                if (clean && phase == -5'(WIDTH_STEPS)) left_reached <= 1'b1;
                if (clean && phase != -5'(PHASE_REACH)) phase <= phase - 5'd1;
                else begin
                  phase <= 5'd0;
                  walked <= 1'b1;
                end
              end
            end

          APPLY:
            if (!best_valid) begin
              state <= FAILED;
              fail <= 1'b1;
              cause <= CAUSE_NO_LOCK;
            end else begin
              // the winner's own trims and centred thresholds, without a second calibration, which would close
              // the series switches again and could move a trim by a step under noise
              state <= RELOCK;
              boost <= best_code;
              phase <= 5'd0;
              none_eligible <= !best_eligible;
              tick <= '0;
              step_restart = 1'b1;
              for (int slicer = 0; slicer < 12; slicer++) begin
                threshold[slicer] <= '0;
                trim[slicer] <= best_trim[slicer];
              end
              for (int index = 0; index < 8; index++) threshold[outer(index)] <= best_threshold[index];
            end

          RELOCK:
            if (tick > 12'(SETTLE_STEP) && lock) begin
              state <= VERIFY;
              tick <= '0;
              step_restart = 1'b1;
            end else if (timed_out) begin
              state <= FAILED;
              fail <= 1'b1;
              cause <= CAUSE_NO_LOCK;
            end

          VERIFY:
            if (window_end) begin
              if (error_count != 24'd0 || fresh_errors != 5'd0) begin
                state <= FAILED;
                fail <= 1'b1;
                cause <= CAUSE_VERIFY;
              end else begin
                state <= DONE;
                done <= 1'b1;
              end
            end

          default: state <= IDLE;
        endcase

      if (step_restart) begin
        step_time <= '0;
        step_low_full <= 1'b0;
      end
    end
endmodule
