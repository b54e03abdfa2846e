module pam4_decode (
  input  logic [47:0] thermometer,
  output logic [31:0] gray
);
  // symbol k: half k/8, earlier or later k%8/4, phase k%4; symbol 0 is the earliest, in gray[31:30]
  for (genvar symbol = 0; symbol < 16; symbol++) begin : symbols
    localparam int BASE = 24 * (symbol / 8) + 12 * ((symbol % 8) / 4) + 3 * (symbol % 4);
    assign gray[31 - 2 * symbol] = thermometer[BASE + 1];
    assign gray[30 - 2 * symbol] = thermometer[BASE] ^ thermometer[BASE + 2];
  end
endmodule
