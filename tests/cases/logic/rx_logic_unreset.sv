// deliberate test stub: rx_logic's ports with data and tune_trim, its first and last outputs, left without reset,
// so the reset test must count their 41 bits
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
  logic [31:0] held;
  logic [8:0] trim;

  always_ff @(posedge ck1g)
    if (psel && pwrite) begin
      held <= pwdata;
      trim <= pwdata[8:0];
    end

  assign data = held;
  assign symbol_errors = '0;
  assign lock = 1'b0;
  assign prdata = '0;
  assign pready = 1'b1;
  assign pslverr = 1'b0;
  assign boost = '0;
  assign cal = 1'b0;
  assign codes = '0;
  assign phase = '0;
  assign tune_run = 1'b0;
  assign tune_cal = 1'b0;
  assign tune_trim = trim;
endmodule
