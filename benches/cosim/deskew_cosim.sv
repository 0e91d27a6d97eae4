// -----------------------------------------------------------------------------
// deskew_cosim.sv : deskew with vector ports for d_cosim
// -----------------------------------------------------------------------------
`timescale 1ps/1ps

// d_cosim maps its node lists onto the vectors most significant bit first, in the order of the
// ports. A vector of more than 32 bits stopped the Icarus shim (ngspice 45) with no output, so the
// codes leave on two vectors of 24 bits, ph7 to ph4 and ph3 to ph0. SETTLE serves both
// the entry into skew mode and each selection change, since a co-simulated pair starts from
// filters precharged to their means. Every idle cycle between reset and the start writes WRITE_CODE into the
// TRIM register of WRITE_PHASE, so the pair can start from one code moved; the other codes
// start at 32 and the first pair is window 0's.
module deskew_cosim #(
  parameter int SETTLE      = 20,
  parameter int CHOP_SETTLE = 16,
  parameter int WRITE_PHASE = 1,
  parameter int WRITE_CODE  = 32
) (
  input  wire [3:0]  in,
  output wire [13:0] out,
  output wire [23:0] codes_high,
  output wire [23:0] codes_low
);
  wire        clk, rst_n, start, cmp;
  wire        skew_en, chop, mon_en, cmp_clk, done, fail, busy;
  wire [7:0]  mon_sel;
  wire [47:0] code;
  wire [5:0]  sweeps;

  assign {clk, rst_n, start, cmp} = in;
  assign out                     = {skew_en, chop, mon_en, mon_sel, cmp_clk, done, fail};
  assign {codes_high, codes_low} = code;

  deskew #(
    .SETTLE_CYCLES       (SETTLE),
    .ENTRY_SETTLE_CYCLES (SETTLE),
    .CHOP_SETTLE_CYCLES  (CHOP_SETTLE)
  ) deskew (
    .clk         (clk),
    .rst_n       (rst_n),
    .start       (start),
    .cmp         (cmp),
    .write       (rst_n && !start && !busy && !done && !fail),
    .write_phase (3'(WRITE_PHASE)),
    .write_code  (6'(WRITE_CODE)),
    .skew_en     (skew_en),
    .chop        (chop),
    .mon_en      (mon_en),
    .mon_sel     (mon_sel),
    .cmp_clk     (cmp_clk),
    .code        (code),
    .sweeps      (sweeps),
    .done        (done),
    .fail        (fail),
    .busy        (busy)
  );
endmodule
