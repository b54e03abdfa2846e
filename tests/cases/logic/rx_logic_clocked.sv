// deliberate test stub: rx_logic's ports with tune_trim taking its reset on the clock, so the reset test must count
// its 9 bits while the clock stands still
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
  always_ff @(posedge ck1g or negedge rst_n)
    if (!rst_n) {data, symbol_errors, lock, prdata, pready, pslverr, cal, codes, phase, tune_run, tune_cal} <= '0;
    else {data, symbol_errors, lock, prdata, pready, pslverr, cal, codes, phase, tune_run, tune_cal} <= {8{d2g}};

  always_ff @(posedge ck1g or negedge rst_n) boost <= !rst_n ? '0 : 3'd5;
  always_ff @(posedge ck1g) tune_trim <= !rst_n ? '0 : 9'd3;
endmodule
