module rx_logic (
  input  logic         ck1g,
  input  logic         rst_n,
  input  logic [23:0]  d2g,
  output logic [31:0]  data,
  output logic [15:0]  symbol_errors,
  output logic         lock,
  input  logic         psel,
  input  logic         penable,
  input  logic         pwrite,
  input  logic [7:0]   paddr,
  input  logic [31:0]  pwdata,
  output logic [31:0]  prdata,
  output logic         pready,
  output logic         pslverr,
  output logic [2:0]   boost,
  output logic         cal,
  output logic [107:0] codes,
  output logic [4:0]   phase,
  output logic         tune_run,
  output logic         tune_cal,
  output logic [8:0]   tune_trim,
  input  logic         tune_cmp
);
  // reset_n clears the output flops at once and the others on the clock
  /* verilator lint_off SYNCASYNCNET */
  logic        reset_n;
  /* verilator lint_on SYNCASYNCNET */
  logic [23:0] earlier;
  logic [47:0] thermometer;
  logic [31:0] gray;
  logic [11:0] slicer_errors;
  logic        restart;
  logic        start, clear, boost_write, phase_write;
  logic [11:0] threshold_write;
  logic        tune_write;
  logic        tune_meta, tune_compare;
  logic [15:0] timeout;
  logic        busy, done, fail, none_eligible;
  logic [2:0]  cause;
  logic [3:0]  step;
  logic [23:0] error_count;
  logic [31:0] symbol_count;
  logic [19:0] train_cycles;
  logic [87:0] margins;
  logic [39:0] widths;
  logic [107:0] trims;
  logic [119:0] thresholds;
  logic [2:0]  sequencer_boost;
  logic        sequencer_cal;
  logic [4:0]  sequencer_phase;
  logic        sequencer_tune_run;
  logic        sequencer_tune_cal;
  logic [8:0]  sequencer_tune_trim;

  reset_sync synchroniser (
    .ck     (ck1g),
    .rst_n  (rst_n),
    .reset_n(reset_n)
  );

  // the loop comparator's synchroniser
  always_ff @(posedge ck1g) {tune_compare, tune_meta} <= {tune_meta, tune_cmp};

  // the falling edge holds the earlier eight symbols. The capture flops take no reset, because the falling edge
  // would have only half a period to meet its release.
  always_ff @(negedge ck1g) earlier <= d2g;

  always_ff @(posedge ck1g) thermometer <= {d2g, earlier};

  always_ff @(posedge ck1g or negedge reset_n)
    if (!reset_n) data <= '0;
    else data <= gray;

  pam4_decode decoder (
    .thermometer(thermometer),
    .gray       (gray)
  );

  prbs7_chk symbol_check (
    .ck           (ck1g),
    .rst_n        (reset_n),
    .restart      (restart),
    .thermometer  (thermometer),
    .received     (gray),
    .lock         (lock),
    .symbol_errors(symbol_errors),
    .slicer_errors(slicer_errors)
  );

  train_seq sequencer (
    .ck             (ck1g),
    .rst_n          (reset_n),
    .start          (start),
    .clear          (clear),
    .timeout        (timeout),
    .boost_write    (boost_write),
    .phase_write    (phase_write),
    .threshold_write(threshold_write),
    .tune_write     (tune_write),
    .write_data     (pwdata),
    .thermometer    (thermometer),
    .lock           (lock),
    .symbol_errors  (symbol_errors),
    .slicer_errors  (slicer_errors),
    .tune_compare   (tune_compare),
    .restart        (restart),
    .boost          (sequencer_boost),
    .cal            (sequencer_cal),
    .phase          (sequencer_phase),
    .codes          (codes),
    .tune_run       (sequencer_tune_run),
    .tune_cal       (sequencer_tune_cal),
    .tune_trim      (sequencer_tune_trim),
    .trims          (trims),
    .thresholds     (thresholds),
    .busy           (busy),
    .done           (done),
    .fail           (fail),
    .none_eligible  (none_eligible),
    .cause          (cause),
    .step           (step),
    .error_count    (error_count),
    .symbol_count   (symbol_count),
    .train_cycles   (train_cycles),
    .margins        (margins),
    .widths         (widths)
  );

  // slice controls leave from their own flops
  always_ff @(posedge ck1g or negedge reset_n)
    if (!reset_n) begin
      boost <= '0;
      cal <= 1'b0;
      phase <= '0;
      tune_run <= 1'b0;
      tune_cal <= 1'b0;
      tune_trim <= '0;
    end else begin
      boost <= sequencer_boost;
      cal <= sequencer_cal;
      phase <= sequencer_phase;
      tune_run <= sequencer_tune_run;
      tune_cal <= sequencer_tune_cal;
      tune_trim <= sequencer_tune_trim;
    end

  rx_regs registers (
    .ck             (ck1g),
    .rst_n          (reset_n),
    .psel           (psel),
    .penable        (penable),
    .pwrite         (pwrite),
    .paddr          (paddr),
    .pwdata         (pwdata),
    .prdata         (prdata),
    .pready         (pready),
    .pslverr        (pslverr),
    .start          (start),
    .clear          (clear),
    .boost_write    (boost_write),
    .phase_write    (phase_write),
    .threshold_write(threshold_write),
    .tune_write     (tune_write),
    .timeout        (timeout),
    .busy           (busy),
    .done           (done),
    .fail           (fail),
    .lock           (lock),
    .none_eligible  (none_eligible),
    .cause          (cause),
    .step           (step),
    .boost          (sequencer_boost),
    .phase          (sequencer_phase),
    .error_count    (error_count),
    .symbol_count   (symbol_count),
    .train_cycles   (train_cycles),
    .margins        (margins),
    .widths         (widths),
    .trims          (trims),
    .thresholds     (thresholds),
    .codes          (codes),
    .tune_run       (sequencer_tune_run),
    .tune_cal       (sequencer_tune_cal),
    .tune_trim      (sequencer_tune_trim),
    .tune_compare   (tune_compare)
  );
endmodule
