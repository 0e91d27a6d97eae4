// -----------------------------------------------------------------------------
// sar_cosim.sv : sar with vector ports for d_cosim
// -----------------------------------------------------------------------------
`timescale 1ps/1ps

// d_cosim maps its node lists onto the vectors most significant bit first.
module sar_cosim #(
  parameter bit [2:0] PHASE  = 3'd0,
  parameter int       SETTLE = 32
) (
  input  wire [3:0]  in,
  output wire [20:0] out
);
  wire       clk, rst_n, start, cmp;
  wire       mon_en, cmp_clk, done, busy;
  wire [7:0] mon_sel;
  wire [4:0] ladder, code;

  assign {clk, rst_n, start, cmp} = in;
  assign out = {mon_en, mon_sel, cmp_clk, ladder, done, code};

  sar #(.SETTLE_CYCLES(SETTLE)) sar (
    .clk     (clk),
    .rst_n   (rst_n),
    .start   (start),
    .phase   (PHASE),
    .cmp     (cmp),
    .mon_en  (mon_en),
    .mon_sel (mon_sel),
    .cmp_clk (cmp_clk),
    .ladder  (ladder),
    .done    (done),
    .code    (code),
    .busy    (busy)
  );
endmodule
