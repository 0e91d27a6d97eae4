// -----------------------------------------------------------------------------
// ctrl_cosim.sv : glostrobe_ctrl with vector ports for d_cosim
// -----------------------------------------------------------------------------
`timescale 1ps/1ps

// d_cosim maps its node lists onto the vectors most significant bit first.
module ctrl_cosim #(
  parameter bit [3:0] BAND = 4'd0,
  parameter bit [1:0] NSEL = 2'b11
) (
  input  wire [5:0]  in,
  output wire [14:0] out
);
  wire       clk, rst_n, fb, wide, wide_fb, cmp;
  wire       hold, en, lock, lol, cal_fail;
  wire [1:0] sel, nsel, isel;
  wire [3:0] band;
  wire [7:0] rdata, mon_sel;
  wire [4:0] ladder;
  wire       mon_en, cmp_clk, mon_done;

  assign {clk, rst_n, fb, wide, wide_fb, cmp} = in;
  assign out = {hold, sel, en, band, nsel, isel, lock, lol, cal_fail};

  // Register bus idle
  glostrobe_ctrl #(
    .OVERRIDE_RESET (1'b1),
    .BAND_RESET     (BAND),
    .NSEL_RESET     (NSEL)
  ) ctrl (
    .clk      (clk),
    .rst_n    (rst_n),
    .fb       (fb),
    .wide     (wide),
    .wide_fb  (wide_fb),
    .cmp      (cmp),
    .addr     (4'd0),
    .wdata    (8'd0),
    .we       (1'b0),
    .rdata    (rdata),
    .hold     (hold),
    .sel      (sel),
    .en       (en),
    .band     (band),
    .nsel     (nsel),
    .isel     (isel),
    .lock     (lock),
    .lol      (lol),
    .cal_fail (cal_fail),
    .mon_en   (mon_en),
    .mon_sel  (mon_sel),
    .cmp_clk  (cmp_clk),
    .ladder   (ladder),
    .mon_done (mon_done)
  );
endmodule
