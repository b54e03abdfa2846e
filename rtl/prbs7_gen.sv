module prbs7_gen (
  input  logic        ck,
  input  logic        rst_n,
  input  logic        load,
  input  logic [6:0]  seed,
  output logic [31:0] bits
);
  logic [6:0] state;
  logic [38:0] stream;

  // x^7 + x^6 + 1; state holds the last seven bits, the oldest at [6]
  function automatic logic [38:0] run(input logic [6:0] from);
    logic [38:0] out;
    out = {from, 32'b0};
    for (int index = 31; index >= 0; index--) out[index] = out[index + 7] ^ out[index + 6];
    return out;
  endfunction

  assign stream = run(state);
  assign bits = stream[31:0];

  always_ff @(posedge ck)
    if (!rst_n) state <= 7'h7F;
    else state <= load ? seed : stream[6:0];
endmodule
