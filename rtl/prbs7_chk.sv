module prbs7_chk (
  input  logic        ck,
  input  logic        rst_n,
  input  logic        restart,
  input  logic [47:0] thermometer,
  input  logic [31:0] received,
  output logic        lock,
  output logic [15:0] symbol_errors,
  output logic [11:0] slicer_errors
);
  logic [31:0] expected;
  logic [47:0] expected_thermometer;
  logic [15:0] wrong;
  logic [11:0] wrong_slicer;
  logic [1:0]  clean_words;

  // seeded from the received word's last seven bits until locked, then free-running
  prbs7_gen generator (
    .ck   (ck),
    .rst_n(rst_n),
    .load (!lock),
    .seed (received[6:0]),
    .bits (expected)
  );

  for (genvar symbol = 0; symbol < 16; symbol++) begin : symbols
    localparam int BASE = 24 * (symbol / 8) + 12 * ((symbol % 8) / 4) + 3 * (symbol % 4);
    assign expected_thermometer[BASE] = expected[31 - 2 * symbol] | expected[30 - 2 * symbol];
    assign expected_thermometer[BASE + 1] = expected[31 - 2 * symbol];
    assign expected_thermometer[BASE + 2] = expected[31 - 2 * symbol] & ~expected[30 - 2 * symbol];
    assign wrong[15 - symbol] = expected[31 - 2 * symbol -: 2] != received[31 - 2 * symbol -: 2];
  end

  for (genvar slicer = 0; slicer < 12; slicer++) begin : slicers
    assign wrong_slicer[slicer] = (thermometer[slicer] ^ expected_thermometer[slicer])
                                | (thermometer[12 + slicer] ^ expected_thermometer[12 + slicer])
                                | (thermometer[24 + slicer] ^ expected_thermometer[24 + slicer])
                                | (thermometer[36 + slicer] ^ expected_thermometer[36 + slicer]);
  end

  // lock after four clean words, 64 symbols; an all-zero seed is the register's lock-up state, which a stuck
  // input would otherwise match
  logic clean;
  assign clean = wrong == 16'd0 && expected != 32'd0;

  always_ff @(posedge ck or negedge rst_n)
    if (!rst_n) begin
      lock <= 1'b0;
      symbol_errors <= '0;
    end else begin
      symbol_errors <= wrong;
      if (restart) lock <= 1'b0;
      else if (!lock && clean && clean_words == 2'd3) lock <= 1'b1;
    end

  always_ff @(posedge ck)
    if (!rst_n) begin
      clean_words <= 2'd0;
      slicer_errors <= '0;
    end else begin
      slicer_errors <= wrong_slicer;
      if (restart || (!lock && !clean)) clean_words <= 2'd0;
      else if (!lock && clean_words != 2'd3) clean_words <= clean_words + 2'd1;
    end
endmodule
