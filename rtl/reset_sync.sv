module reset_sync (
  input  logic ck,
  input  logic rst_n,
  output logic reset_n
);
  logic stage;

  always_ff @(posedge ck or negedge rst_n)
    if (!rst_n) {reset_n, stage} <= 2'b00;
    else {reset_n, stage} <= {stage, 1'b1};
endmodule
