`timescale 1ps / 1ps

module tb_reset;
  logic ck1g = 1'b0;
  logic rst_n = 1'b1;
  logic [23:0] d2g = 24'h5A5A5A;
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
  logic tune_cmp = 1'b1;
  logic [210:0] outputs;
  logic [210:0] unknown = '0;
  int samples = 0;

  // the slice's dividers hold ck1g still while rst is high, so the clock starts only inside the reset
  logic running = 1'b0;
  always #500 if (running) ck1g = ~ck1g;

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

  assign outputs = {data, symbol_errors, lock, prdata, pready, pslverr, boost, cal, codes, phase, tune_run, tune_cal,
                    tune_trim};

  initial
    if ($bits(outputs) != $bits(data) + $bits(symbol_errors) + $bits(lock) + $bits(prdata) + $bits(pready)
        + $bits(pslverr) + $bits(boost) + $bits(cal) + $bits(codes) + $bits(phase) + $bits(tune_run)
        + $bits(tune_cal) + $bits(tune_trim)) begin
      $display("the sampled vector does not hold every output bit");
      $finish;
    end

  // a bit counts once, however often it is unknown
  task automatic sample();
    for (int index = 0; index < $bits(outputs); index++)
      if ($isunknown(outputs[index])) unknown[index] = 1'b1;
    samples++;
  endtask

  initial begin
    // reset asserted before any clock edge and held with the clock stopped, then clocked, then released
    #100;
    rst_n = 1'b0;
    #100;
    sample();
    #2000;
    sample();
    running = 1'b1;
    repeat (3) @(posedge ck1g);
    #100;
    sample();
    rst_n = 1'b1;
    repeat (16) begin
      @(negedge ck1g);
      sample();
    end

    // every register read once, and an unmapped one
    for (int word = 0; word <= 29; word++) begin
      @(negedge ck1g);
      psel = 1'b1;
      paddr = 8'(4 * word);
      @(negedge ck1g);
      penable = 1'b1;
      #1;
      sample();
      @(posedge ck1g);
      #1;
      psel = 1'b0;
      penable = 1'b0;
    end
    repeat (4) begin
      @(negedge ck1g);
      sample();
    end
    $display("reset_samples = %0d", samples);
    $display("reset_unknowns = %0d", $countones(unknown));
    $finish;
  end
endmodule
