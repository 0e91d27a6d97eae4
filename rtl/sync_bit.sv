// -----------------------------------------------------------------------------
// sync_bit.sv : two-flop synchroniser for one asynchronous bit
// -----------------------------------------------------------------------------
module sync_bit (
  input  logic clk,
  input  logic rst_n,
  input  logic d,
  output logic q
);

  logic stage;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {q, stage} <= 2'b00;
    else        {q, stage} <= {stage, d};

endmodule
