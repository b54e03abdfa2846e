module rx_regs (
  input  logic         ck,
  input  logic         rst_n,
  input  logic         psel,
  input  logic         penable,
  input  logic         pwrite,
  input  logic [7:0]   paddr,
  input  logic [31:0]  pwdata,
  output logic [31:0]  prdata,
  output logic         pready,
  output logic         pslverr,
  output logic         start,
  output logic         clear,
  output logic         boost_write,
  output logic         phase_write,
  output logic [11:0]  threshold_write,
  output logic         tune_write,
  output logic [15:0]  timeout,
  input  logic         busy,
  input  logic         done,
  input  logic         fail,
  input  logic         lock,
  input  logic         none_eligible,
  input  logic [2:0]   cause,
  input  logic [3:0]   step,
  input  logic [2:0]   boost,
  input  logic [4:0]   phase,
  input  logic [23:0]  error_count,
  input  logic [31:0]  symbol_count,
  input  logic [19:0]  train_cycles,
  input  logic [87:0]  margins,
  input  logic [39:0]  widths,
  input  logic [107:0] trims,
  input  logic [119:0] thresholds,
  input  logic [107:0] codes,
  input  logic         tune_run,
  input  logic         tune_cal,
  input  logic [8:0]   tune_trim,
  input  logic         tune_compare
);
  localparam logic [5:0] CTRL = 6'd0;
  localparam logic [5:0] STATUS = 6'd1;
  localparam logic [5:0] BOOST = 6'd2;
  localparam logic [5:0] TIMEOUT = 6'd3;
  localparam logic [5:0] PHASE = 6'd4;
  localparam logic [5:0] ERRCNT = 6'd5;
  localparam logic [5:0] SYMCNT = 6'd6;
  localparam logic [5:0] TRAIN_CYCLES = 6'd7;
  localparam logic [5:0] MARGIN = 6'd8;
  localparam logic [5:0] THR = 6'd16;
  localparam logic [5:0] TUNE = 6'd28;
  localparam logic [5:0] LAST = 6'd28;
  localparam logic [15:0] TIMEOUT_RESET = 16'd4096;

  logic [5:0]  word;
  logic        mapped;
  logic        setup;
  logic        write;
  logic [31:0] read_data;

  // a transfer is taken at the end of its setup phase, where address and data are already valid: read data
  // then leaves from a flop with no wait state, and a write has two cycles to reach the next read's data
  assign word = paddr[7:2];
  assign mapped = paddr[1:0] == 2'b00 && word <= LAST;
  assign setup = psel && !penable;
  assign write = setup && pwrite && mapped;
  assign pready = 1'b1;
  assign pslverr = psel && penable && !mapped;

  assign start = write && word == CTRL && pwdata[0];
  assign clear = write && word == CTRL && pwdata[1];
  assign boost_write = write && word == BOOST;
  assign phase_write = write && word == PHASE;
  assign tune_write = write && word == TUNE;
  always_comb
    for (int slicer = 0; slicer < 12; slicer++) threshold_write[slicer] = write && word == THR + 6'(slicer);

  always_ff @(posedge ck)
    if (!rst_n) timeout <= TIMEOUT_RESET;
    else if (write && word == TIMEOUT) timeout <= pwdata[15:0];

  always_comb begin
    read_data = '0;
    if (mapped)
      case (word)
        STATUS: read_data = {16'd0, step, 1'b0, cause, 3'd0, none_eligible, lock, fail, done, busy};
        BOOST: read_data = {29'd0, boost};
        TIMEOUT: read_data = {16'd0, timeout};
        PHASE: read_data = {27'd0, phase};
        ERRCNT: read_data = {8'd0, error_count};
        SYMCNT: read_data = symbol_count;
        TRAIN_CYCLES: read_data = {12'd0, train_cycles};
        TUNE: read_data = {17'd0, tune_compare, tune_cal, tune_run, 3'd0, tune_trim};
        default:
          for (int index = 0; index < 12; index++) begin
            if (word == THR + 6'(index))
              read_data = {3'd0, codes[9 * index +: 9], thresholds[10 * index +: 10], 1'b0, trims[9 * index +: 9]};
            if (index < 8 && word == MARGIN + 6'(index))
              read_data = {3'd0, widths[5 * index +: 5], 6'd0, margins[11 * index + 9 +: 2], 7'd0,
                           margins[11 * index +: 9]};
          end
      endcase
  end

  always_ff @(posedge ck or negedge rst_n)
    if (!rst_n) prdata <= '0;
    else if (setup) prdata <= read_data;
endmodule
