// -----------------------------------------------------------------------------
// feedback_count.sv : Gray count of feedback edges, brought to ref_clk
// -----------------------------------------------------------------------------
module feedback_count #(
  parameter int WIDTH = 10
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             fb,
  output logic [WIDTH-1:0] count
);

  logic [WIDTH-1:0] binary, gray, captured, stage, synced;
  logic [WIDTH-1:0] next;

  // Feedback domain
  assign next = binary + 1'b1;

  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= next;
      gray   <= next ^ (next >> 1);
    end

  // In lock the count moves just after the rising ref_clk edge, so it is captured on the
  // falling edge, half a period away, and only then synchronised.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) captured <= '0;
    else        captured <= gray;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {synced, stage} <= '0;
    else        {synced, stage} <= {stage, captured};

  // Gray to binary
  function automatic logic [WIDTH-1:0] to_binary(input logic [WIDTH-1:0] code);
    for (int i = 0; i < WIDTH; i++)
      to_binary[i] = ^(code >> i);
  endfunction

  assign count = to_binary(synced);

endmodule
